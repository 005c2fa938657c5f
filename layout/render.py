import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, png, width):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None:
        raise SystemExit(f"{gds}: no top cell")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.active_cellview().cell = view.cellview(index).layout().top_cell()
    view.max_hier()
    properties = sys.argv[4] if len(sys.argv) > 4 else None
    if properties:
        view.load_layer_props(properties)
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    return width, height


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: render.py FILE.gds FILE.png [WIDTH [LAYERS.lyp]]")
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600
    print("%s: %d x %d" % ((sys.argv[2],) + render(sys.argv[1], sys.argv[2], width)))
