import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
HEIGHT = 700


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py CELL.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.add_missing_layers()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
