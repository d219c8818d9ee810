import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200
# space between blocks drawn side by side, in um
GAP_UM = 10.0


def side_by_side(paths):
    """One layout with the top cell of each GDS placed left to right, bottoms aligned."""
    layout = db.Layout()
    top = layout.create_cell("blocks")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        if source.top_cell() is None:
            raise SystemExit(f"{path}: no top cell")
        layout.dbu = source.dbu
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    return layout


def render(paths, png, width=WIDTH):
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if len(paths) == 1:
        gds = paths[0]
    else:
        gds = png + ".gds"
        side_by_side(paths).write(gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if os.path.exists(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    if gds != paths[0]:
        os.remove(gds)
    print(f"generated {png} from {', '.join(paths)}")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    width = WIDTH
    if arguments[:1] == ["--width"]:
        if len(arguments) < 2 or not arguments[1].isdigit():
            raise SystemExit("render.py: --width needs a number of pixels")
        width = int(arguments[1])
        arguments = arguments[2:]
    if len(arguments) < 2:
        raise SystemExit("usage: render.py [--width PIXELS] GDS [GDS ...] PNG")
    render(arguments[:-1], arguments[-1], width)
