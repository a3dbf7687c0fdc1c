import os
import sys
from pathlib import Path

import klayout.lay as lay

USAGE = "usage: python doc/images/draw.py BUILD_DIR OUT_DIR CELL [CELL ...]"
WIDTH = 640


def draw(gds, png, layer_properties):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.5, 0.5)
    height = max(120, int(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image_with_options(str(png), WIDTH, height, 1, 2, 0, box, False)


def main(argv):
    if len(argv) < 3:
        print(USAGE)
        return 2
    build, out, cells = Path(argv[0]), Path(argv[1]), argv[2:]
    out.mkdir(parents=True, exist_ok=True)
    if "PDK_ROOT" not in os.environ:
        print("PDK_ROOT is not set")
        return 1
    layer_properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layer_properties.is_file():
        print(f"{layer_properties}: no such file")
        return 1
    for cell in cells:
        gds = build / f"{cell}.gds"
        if not gds.is_file():
            print(f"{gds}: no such file; run make layout first")
            return 1
        draw(gds, out / f"{cell}.png", layer_properties)
        print(f"{out / (cell + '.png')}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
