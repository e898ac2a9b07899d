# Diamble layout pictures

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# layers worth seeing at this scale (number, datatype)
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0), (24, 0)}


# long side of every picture, pixels
SIDE = 1000


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else "core"
    gds = ROOT / f"build/gds/{cell}.gds"
    png = ROOT / f"doc/img/{cell}.png"
    if not gds.is_file():
        raise SystemExit(f"picture: {gds} is missing; run `make layout` first")

    # open the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYERS.is_file():
        view.load_layer_props(str(LAYERS))
    view.max_hier()

    # hide implants, markers and labels
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        properties.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # render at the cell's own aspect, with a margin, and check the size
    box = view.active_cellview().layout().top_cell().dbbox()
    scale = SIDE / max(box.width(), box.height())
    width, height = (max(200, round(side * scale) + 40) for side in (box.width(), box.height()))
    view.save_image(str(png), width, height)
    size = png.stat().st_size
    print(f"picture: wrote {png.resolve().relative_to(ROOT) if png.resolve().is_relative_to(ROOT) else png} ({size // 1024} kB)")
    if size > 200 * 1024:
        raise SystemExit(f"picture: {png} is {size // 1024} kB, over the 200 kB budget")


if __name__ == "__main__":
    main()
