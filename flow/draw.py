"""Generates doc/ddpm_mod_routed.png from the routed GDS of ddpm_mod (make flow-png)."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

SIZE = 480  # pixels on each side


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(str(png), SIZE, SIZE)
    if not Path(png).is_file():
        raise SystemExit(f"draw: no image written to {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: draw.py GDS PNG")
    main(*sys.argv[1:])
