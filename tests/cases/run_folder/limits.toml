include = "limits_base.toml"

[[spec]]
name = "thd_typical"
figure = "thd.thd_pct"
max = 3.0
unit = "%"
