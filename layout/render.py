import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200


def render(gds, png):
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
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
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(), False)
    print(f"generated {png} from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: render.py GDS PNG")
    render(sys.argv[1], sys.argv[2])
