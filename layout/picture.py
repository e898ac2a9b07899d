# Diamble layout pictures

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# layers worth seeing at this scale (number, datatype)
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0), (24, 0)}


# the label layers of the metals that carry the macro's pins
PIN_LABELS = {(10, 25), (30, 25), (50, 25), (67, 25), (126, 25)}

# long side of every picture, pixels
SIDE = 1000

# the macro's picture names its pins, at this text height
MACRO = "diamble"
PIN_TEXT_UM = 5.0
MACRO_SIDE = 1400


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else "core"
    gds = ROOT / f"build/gds/{cell}.gds"
    png = ROOT / f"doc/img/{cell}.png"
    if not gds.is_file():
        raise SystemExit(f"picture: {gds} is missing; run `make layout` first")

    # open the layout with the kit's colours; the macro keeps only its own pin names, large
    view = lay.LayoutView()
    if cell == MACRO:
        layout = db.Layout()
        layout.read(str(gds))
        top = layout.top_cell()
        box = top.dbbox()
        for one in layout.each_cell():
            for index in layout.layer_indexes():
                shapes = one.shapes(index)
                for shape in list(shapes.each(db.Shapes.STexts)):
                    if one.cell_index() != top.cell_index():
                        shapes.erase(shape)
                        continue
                    # hang each name inside the edge that its pin lies on
                    text = shape.dtext
                    if text.x < box.left + 2 * PIN_TEXT_UM:
                        text.halign = db.HAlign.HAlignLeft
                    elif text.x > box.right - 1.0:
                        text.halign = db.HAlign.HAlignRight
                    else:
                        text.halign = db.HAlign.HAlignCenter
                    text.valign = db.VAlign.VAlignTop if text.y > box.top - 2.0 else db.VAlign.VAlignBottom
                    shape.dtext = text
        view.show_layout(layout, True)
    else:
        view.load_layout(str(gds), True)
    if LAYERS.is_file():
        view.load_layer_props(str(LAYERS))
    view.max_hier()

    # hide implants, markers and labels, but the macro's pin labels
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        shown = SHOWN | (PIN_LABELS if cell == MACRO else set())
        node.visible = (node.source_layer, node.source_datatype) in shown
        properties.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if cell == MACRO else "false")
    view.set_config("default-text-size", str(PIN_TEXT_UM))
    view.set_config("apply-text-trans", "false")
    view.set_config("text-color", "#000000")
    view.zoom_fit()

    # render at the cell's own aspect, with a margin, and check the size
    box = view.active_cellview().layout().top_cell().dbbox()
    scale = (MACRO_SIDE if cell == MACRO else SIDE) / max(box.width(), box.height())
    width, height = (max(200, round(side * scale) + 40) for side in (box.width(), box.height()))
    view.save_image(str(png), width, height)
    size = png.stat().st_size
    print(f"picture: wrote {png.resolve().relative_to(ROOT) if png.resolve().is_relative_to(ROOT) else png} ({size // 1024} kB)")
    if size > 200 * 1024:
        raise SystemExit(f"picture: {png} is {size // 1024} kB, over the 200 kB budget")


if __name__ == "__main__":
    main()
