# ---------------------------------------------------------------------------
# plot_layout.py
# PNG of the drawn ramp buffer
# ---------------------------------------------------------------------------

"""Writes doc/img/ramp_buffer_layout.png from build/layout/ramp_buffer.gds
with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "ramp_buffer.gds")
PNG = os.path.join(ROOT, "doc", "img", "ramp_buffer_layout.png")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SIZE = 900


def main():
    for path in (GDS, LAYERS):
        if not os.path.exists(path):
            sys.exit(f"missing {path}")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, SIZE, SIZE)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
