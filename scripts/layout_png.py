"""Picture of a drawn block for the documents (doc/layout.png for tia_input, doc/layout_BLOCK.png for the others).

Run with the Python that carries KLayout's module ($PYTHON_EXE), after `make layout`.
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CAPTION_LAYER = (255, 0)


def caption_lines(cell, gds):
    return [f"{cell}, drawn layout", f"from {gds}", "made by scripts/layout_png.py"]


def render(gds, out, width, height):
    gds = Path(gds)
    if not gds.is_file():
        raise SystemExit(f"error: no layout {gds}; run make layout first")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SystemExit("error: PDK_ROOT is not set")
    colours = Path(kit) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not colours.is_file():
        raise SystemExit(f"error: no layer colours {colours}")

    layout = db.Layout()
    layout.read(str(gds))
    if layout.top_cells() == [] or layout.top_cell().bbox().empty():
        raise SystemExit(f"error: {gds} holds no drawn cell")
    top = layout.top_cell()

    # caption below the cell, scaled with the drawing
    box = top.dbbox()
    size = box.width() / 36
    caption = layout.layer(*CAPTION_LAYER)
    for number, line in enumerate(caption_lines(top.name, gds), 1):
        text = db.DText(line, db.DTrans(box.left, box.bottom - 1.6 * number * size))
        text.size = size
        top.shapes(caption).insert(text)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("apply-text-trans", "true")
    index = view.show_layout(layout, False)
    view.load_layer_props(str(colours))
    properties = lay.LayerPropertiesNode()
    properties.source = f"{CAPTION_LAYER[0]}/{CAPTION_LAYER[1]}@{index + 1}"
    properties.frame_color = 0x000000
    properties.fill_color = 0x000000
    properties.visible = True
    view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    lines = len(caption_lines(top.name, gds))
    frame = db.DBox(box.left, box.bottom - 1.6 * (lines + 0.5) * size, box.right, box.top).enlarged(size, size)
    if height is None:
        height = max(1, round(width * frame.height() / frame.width()))
    view.zoom_box(frame)
    view.save_image(str(out), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/layout/tia_input.gds")
    parser.add_argument("--out", default="doc/layout.png")
    parser.add_argument("--width", type=int, default=700)
    parser.add_argument("--height", type=int, help="default: the cell's own aspect ratio")
    args = parser.parse_args(argv)
    render(args.gds, args.out, args.width, args.height)
    if not Path(args.out).is_file():
        raise SystemExit(f"error: {args.out} was not written")


if __name__ == "__main__":
    sys.exit(main())
