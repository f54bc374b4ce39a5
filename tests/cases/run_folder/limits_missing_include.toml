include = ["limits_base.toml", "limits_gone.toml"]
