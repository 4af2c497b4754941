"""Picture of a drawn cell from its GDS, with a scale bar, and the cell's size."""
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# layer, datatype, name, colour, stipple
LAYERS = [
    (64, 18, "dnwell", 0x9E9E9E, 1),
    (64, 20, "nwell", 0xC9B458, 5),
    (65, 20, "diff", 0x2E9E3F, 2),
    (65, 44, "tap", 0x1B5E20, 2),
    (66, 20, "poly", 0xD32F2F, 9),
    (67, 20, "li", 0x8E44AD, 4),
    (68, 20, "met1", 0x1E88E5, 8),
    (69, 20, "met2", 0xF57C00, 4),
    (70, 20, "met3", 0x00ACC1, 8),
    (71, 20, "met4", 0x6D4C41, 12),
    *[(layer, 44, f"via{layer - 67}", 0x212121, 0) for layer in (68, 69, 70)],
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", type=Path, default=ROOT / "build/gds/lofilter_rcore.gds")
    parser.add_argument("--png", type=Path, default=ROOT / "doc/lofilter_rcore_layout.png")
    parser.add_argument("--width", type=int, default=1000, help="picture width in pixels")
    args = parser.parse_args()

    layout = db.Layout()
    try:
        layout.read(str(args.gds))
    except RuntimeError as error:
        sys.exit(f"plot_layout: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"plot_layout: {args.gds} holds {len(tops)} top cells, not one")
    cell = tops[0]
    box = cell.dbbox()
    drawn = [layout.find_layer(layer, datatype) for layer, datatype, *_ in LAYERS]
    if box.empty() or all(index is None or cell.bbox(index).empty() for index in drawn):
        sys.exit(f"plot_layout: cell {cell.name} in {args.gds} has no drawn shapes")

    view = lay.LayoutView()
    for key, value in {"background-color": "#ffffff", "grid-visible": "false", "text-visible": "false",
                       "grid-show-ruler": "false", "drawing-workers": "1", "ruler-color": "#000000"}.items():
        view.set_config(key, value)
    view.load_layout(str(args.gds), False)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, name, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)

    # scale bar below the cell, 1, 2 or 5 µm times a power of ten
    span = max(box.width(), box.height())
    decade = 10 ** math.floor(math.log10(span / 5))
    length = max(step * decade for step in (1, 2, 5) if step * decade <= span / 5)
    margin = 0.08 * span
    bar = lay.Annotation()
    bar.style = lay.Annotation.StyleRuler
    bar.p1 = db.DPoint(box.left, box.bottom - margin)
    bar.p2 = db.DPoint(box.left + length, box.bottom - margin)
    bar.fmt = f"{length:g} µm"
    view.insert_annotation(bar)
    frame = (box + db.DBox(bar.p1, bar.p2)).enlarged(margin / 2, margin / 2)

    # a tall cell is fitted into a square picture to keep the file small
    height = min(args.width, round(args.width * frame.height() / frame.width()))
    view.save_image_with_options(str(args.png), args.width, height, 1, 1, 0, frame, False)

    print(f"cell = {cell.name}", f"width = {box.width():.3f} um", f"height = {box.height():.3f} um",
          f"area = {box.area():.1f} um2", sep="\n")


if __name__ == "__main__":
    main()
