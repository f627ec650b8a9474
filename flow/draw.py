"""Draw the routed logic's GDS as a small PNG with the klayout module.

    $PYTHON_EXE flow/draw.py GDS PNG
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

SIZE = 900


def draw(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    layers = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if layers.is_file():
        view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(str(png), SIZE, SIZE)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        sys.exit(f"no layout {gds}")
    draw(gds, png)
    print(f"{png}: {png.stat().st_size // 1024} kB")
