"""Layout picture"""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, png, cell=None, width=1600):
    if not os.path.isfile(gds):
        raise SystemExit(f"render: no layout {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(layers)
    layout = view.cellview(index).layout()
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise SystemExit(f"render: {gds} has no cell {cell}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()

    # picture in the layout's own proportions, with a small margin
    box = top.dbbox()
    height = max(200, round(width * box.height() / box.width() * 1.05))
    print(f"render: {top.name} {box.width():.2f} x {box.height():.2f} um into {png}", file=sys.stderr)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: render.py LAYOUT.gds PICTURE.png [CELL]")
    render(*sys.argv[1:])
