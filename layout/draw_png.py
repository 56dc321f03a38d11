"""Column layout picture"""

import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=360, height=1600):
    print(f"draw_png: reading {gds}", flush=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.add_missing_layers()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"draw_png: wrote {png} ({width} x {height})", flush=True)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
