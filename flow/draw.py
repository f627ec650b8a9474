"""Draw the routed logic as a small PNG with the klayout module: the whole block beside a detail.

    $PYTHON_EXE flow/draw.py LAYOUT PNG

LAYOUT is the flow's GDS, or its DEF, which is read through the kit's LEFs.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import numpy as np

SIZE = 560
GAP = 12
ZOOM_UM = 8.0

# the cells' own M1 in light grey and one solid colour a routing layer above
# it; the datasheet's caption gives the same key
LAYERS = [
    ("M1", 19, 0, 0xd0d0d0, 0xb0b0b0),
    ("M2", 20, 0, 0x3b7dd8, 0x3b7dd8),
    ("M3", 30, 0, 0xe0492f, 0xe0492f),
    ("M4", 40, 0, 0x2ca25f, 0x2ca25f),
    ("M5", 50, 0, 0x9b59b6, 0x9b59b6),
    ("M6", 60, 0, 0xf39c12, 0xf39c12),
    ("M7", 70, 0, 0x16a2b8, 0x16a2b8),
]


def show_layers(view):
    view.clear_layers()
    # the last layer in the list is drawn on top
    for name, layer, datatype, fill, frame in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.frame_color = frame
        props.fill_color = fill
        props.dither_pattern = 0
        view.insert_layer(view.end_layers(), props)


def read(path):
    """The layout of a GDS, or of a DEF with the kit's technology and cell LEFs."""
    layout = db.Layout()
    if path.suffix.lower() != ".def":
        layout.read(str(path))
        return layout
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7"
    tech = db.Technology.technology_from_xml((platform / "KLayout" / "asap7.lyt").read_text())
    options = tech.load_layout_options
    config = options.lefdef_config
    lefs = [platform / "lef" / "asap7_tech_1x_201209.lef"]
    lefs += [platform / "lef" / f"asap7sc7p5t_28_{kind}_1x_220121a.lef" for kind in ("R", "L", "SL")]
    config.lef_files = [str(lef) for lef in lefs]
    config.produce_labels = False
    config.produce_lef_labels = False
    config.produce_pins = False
    options.lefdef_config = config
    layout.read(str(path), options)
    return layout


def render(view, box):
    buffer = view.get_pixels_with_options(SIZE, SIZE, 0, 2, 0, box)
    # to_bytes leads with the width and height as two 32-bit words
    pixels = np.frombuffer(buffer.to_bytes(), dtype=np.uint32)[2:]
    return pixels.reshape(SIZE, SIZE).copy()


def draw(gds, png):
    layout = read(gds)
    view = lay.LayoutView()
    view.show_layout(layout, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    # placed cells as grey frames, without their names
    view.set_config("inst-color", "#8c8c8c")
    view.set_config("min-inst-label-size", "100000")
    view.max_hier()
    show_layers(view)

    top = layout.top_cell()
    die = top.dbbox()
    centre = die.center()
    half = ZOOM_UM / 2
    zoom = db.DBox(centre.x - half, centre.y - half, centre.x + half, centre.y + half)

    whole = render(view, die)
    detail = render(view, zoom)
    white = np.full((SIZE, GAP), 0xffffffff, dtype=np.uint32)
    joined = np.hstack([whole, white, detail])
    header = np.array(joined.shape[::-1], dtype=np.uint32)
    image = lay.PixelBuffer.from_bytes(np.concatenate([header, joined.ravel()]).tobytes())
    image.write_png(str(png))
    return die, zoom


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        sys.exit(f"no layout {gds}")
    die, zoom = draw(gds, png)
    print(f"{png}: {png.stat().st_size // 1024} kB, die {die.width():.1f} x {die.height():.1f} um, "
          f"detail {zoom.width():.0f} um square at the centre")
