# writes a png of a gds cell with the kit's layer colours: plot.py LAYOUT.gds IMAGE.png [WIDTH_PX]
import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot.py LAYOUT.gds IMAGE.png [WIDTH_PX]")
    layout_path, image_path = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
    if not os.path.isfile(layout_path):
        sys.exit(f"plot.py: no layout at {layout_path}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(layout_path, True)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.isfile(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(100, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(image_path, width, height)


if __name__ == "__main__":
    main()
