#!/opt/eda/bin/python3
"""Render the drawn unit cell to a small PNG with KLayout's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# drawing layers shown; implants, markers, cuts and text stay hidden
SHOWN = {
    (64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20),
    (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
}


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))

    layout = view.active_cellview().layout()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
        properties.visible = info is not None and (info.layer, info.datatype) in SHOWN
        view.set_layer_properties(layer, properties)
        layer.next()

    box = layout.top_cell().dbbox()
    height = round(width * box.height() / box.width())
    view.max_hier()
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box.enlarged(1.0, 1.0), False)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=ROOT / "build/gds/postamp_cell.gds", type=Path)
    parser.add_argument("png", nargs="?", default=ROOT / "doc/layout.png", type=Path)
    parser.add_argument("--width", default=700, type=int, help="pixels")
    args = parser.parse_args()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    render(args.gds, args.png, args.width)
    print("wrote", args.png, args.png.stat().st_size // 1024, "kB")


if __name__ == "__main__":
    main()
