# Picture of a drawn layout

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"))
    args = parser.parse_args()

    # Check the inputs before KLayout quietly draws an empty picture
    gds = Path(args.gds)
    if not gds.is_file():
        sys.exit(f"plot_layout: no layout at {gds}")
    if not LAYERS.is_file():
        sys.exit(f"plot_layout: no layer properties at {LAYERS}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        sys.exit(f"plot_layout: cannot read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"plot_layout: {gds} has {len(tops)} top cells")

    # Draw it with the kit's colours. The picture is generated from the GDS
    # (doc/cdac_layout.png by `python3 scripts/plot_layout.py build/gds/cdac.gds
    # doc/cdac_layout.png --width 900`), so redraw it rather than edit it.
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = tops[0].dbbox() if args.window is None else db.DBox(*args.window)
    height = max(1, round(args.width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)
    print(f"plot_layout: {tops[0].name}, {box.width():.1f} x {box.height():.1f} um, written to {args.png}")


if __name__ == "__main__":
    main()
