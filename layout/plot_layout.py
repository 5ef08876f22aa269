# ============================================================================
# plot_layout.py
# Renders a GDS cell to PNG with the PDK's layer colours
# ============================================================================

import os
import sys

import klayout.lay as lay

WIDTH_PX = 1600


def main(gds, png, hidden=()):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    properties = os.path.join(pdk, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    for layer in view.each_layer():
        source = layer.source
        if any(source.startswith(h + "@") or source == h for h in hidden):
            layer.visible = False
    view.zoom_fit()
    box = view.box()
    height = int(WIDTH_PX * box.height() / box.width())
    view.save_image(png, WIDTH_PX, max(height, 200))


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_layout.py FILE.gds FILE.png [hidden layer/datatype ...]")
    if not os.path.exists(sys.argv[1]):
        sys.exit(f"plot_layout: {sys.argv[1]} not found")
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
