"""Layout picture of a drawn block"""

import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
WIDTH = 1000
HEIGHTS = (300, 1400)
LIMIT_BYTES = 200_000


def main(gds_path, png_path):
    if not os.path.isfile(gds_path):
        print(f"layout_png: {gds_path} is missing; run make layout first", file=sys.stderr)
        return 1

    # Load the layout with the kit's colours
    print(f"layout_png: reading {gds_path}")
    view = lay.LayoutView()
    view.load_layout(gds_path, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # Follow the block's aspect within the height range
    box = view.active_cellview().layout().top_cell().dbbox()
    if box.width() <= 0 or box.height() <= 0:
        print(f"layout_png: {gds_path} has an empty top cell", file=sys.stderr)
        return 1
    height = min(max(round(WIDTH * box.height() / box.width()), HEIGHTS[0]), HEIGHTS[1])
    view.zoom_fit()

    # Render and check the size
    os.makedirs(os.path.dirname(png_path) or ".", exist_ok=True)
    view.save_image(png_path, WIDTH, height)
    size = os.path.getsize(png_path)
    print(f"layout_png: wrote {png_path}, {size} bytes")
    if size > LIMIT_BYTES:
        print(f"layout_png: {png_path} is over {LIMIT_BYTES} bytes", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: layout_png.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
