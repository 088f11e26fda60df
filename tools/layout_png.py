import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: layout_png.py LAYOUT.gds LAYERS.lyp OUT.png")
    gds, layers, png = sys.argv[1:]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"layout_png: {gds} has {len(tops)} top cells")
    box = tops[0].dbbox()
    if box.empty():
        sys.exit(f"layout_png: {gds} is empty")

    view.save_image(png, 640, 400)
    print(f"{tops[0].name} {box.width():.3f} {box.height():.3f}")


main()
