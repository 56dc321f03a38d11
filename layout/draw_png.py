"""Column layout pictures"""

import sys

import klayout.db as db
import klayout.lay as lay


def view_of(gds):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.add_missing_layers()
    return view


def cell_box(gds):
    """The box of the lowest akaveil_cell instance, in um."""
    layout = db.Layout()
    layout.read(gds)
    top = [cell for cell in layout.top_cells() if cell.name == "akaveil_column"][0]
    boxes = [inst.dbbox() for inst in top.each_inst() if inst.cell.name == "akaveil_cell"]
    return min(boxes, key=lambda box: box.bottom)


def main(gds, column_png, cell_png):
    print(f"draw_png: reading {gds}", flush=True)
    view = view_of(gds)
    view.zoom_fit()
    view.save_image(column_png, 240, 1600)
    print(f"draw_png: wrote {column_png} (240 x 1600)", flush=True)
    box = cell_box(gds)
    view.zoom_box(box.enlarged(0.3, 0.3))
    view.save_image(cell_png, 700, 560)
    print(f"draw_png: wrote {cell_png} (700 x 560, cell 0)", flush=True)


if __name__ == "__main__":
    main(*sys.argv[1:4])
