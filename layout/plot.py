"""Layout plot of a drawn cell"""
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = Path("sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw a GDS cell to a PNG with the kit's layer colours.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--pdk-root", type=Path, default=Path("/opt/pdk"))
    parser.add_argument("--width", type=int, default=1000)
    options = parser.parse_args(arguments)

    # Refuse a missing layout or layer table
    properties = options.pdk_root / PROPERTIES
    for path in (options.gds, properties):
        if not path.is_file():
            sys.exit(f"layout plot: no file {path}")

    # Draw every level of the hierarchy, fitted, at the cell's own aspect ratio
    print(f"layout plot: {options.gds} -> {options.png}")
    view = lay.LayoutView()
    view.load_layout(str(options.gds), 0)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    if box.empty() or box.width() <= 0:
        sys.exit(f"layout plot: {options.gds} holds no shapes")
    height = max(200, round(options.width * box.height() / box.width()))
    options.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(options.png), options.width, height)
    print(f"layout plot: {box.width():.1f} x {box.height():.1f} um, {options.width} x {height} px")


if __name__ == "__main__":
    main()
