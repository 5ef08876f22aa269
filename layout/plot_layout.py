# ============================================================================
# plot_layout.py
# Renders a GDS cell to PNG with the PDK's layer colours
# ============================================================================

import os
import sys

import klayout.lay as lay

WIDTH_PX = 1000


def main(gds, png, hidden=()):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    properties = os.path.join(pdk, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    for layer in view.each_layer():
        source = layer.source
        if any(source.startswith(h + "@") or source == h for h in hidden):
            layer.visible = False
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(WIDTH_PX * box.height() / box.width())
    view.save_image_with_options(png, WIDTH_PX, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_layout.py FILE.gds FILE.png [hidden layer/datatype ...]")
    if not os.path.exists(sys.argv[1]):
        sys.exit(f"plot_layout: {sys.argv[1]} not found")
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
