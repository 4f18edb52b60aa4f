# ---------------------------------------------------------------------------
# render_gds.py  draws a GDS cell to a PNG, run in klayout -zz
# ---------------------------------------------------------------------------
#
# klayout -zz -rd gds=build/gds/cascode_s320r4.gds -rd out=doc/x.png \
#         -rd width=1200 -rd height=400 -r scripts/render_gds.py
# Colours come from the kit's layer properties under $PDK_ROOT.

import os
import sys

import pya

wanted = {name: globals().get(name) for name in ("gds", "out")}
missing = [name for name, value in wanted.items() if not value]
if missing:
    print(f"render_gds.py: missing -rd {' '.join(missing)}", file=sys.stderr)
    sys.exit(2)
if not os.path.isfile(gds):
    print(f"render_gds.py: no such file {gds}", file=sys.stderr)
    sys.exit(2)
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech",
                          "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(properties):
    print(f"render_gds.py: no layer properties at {properties}", file=sys.stderr)
    sys.exit(2)

pixels_x = int(globals().get("width") or 1200)
pixels_y = int(globals().get("height") or 400)

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(out, pixels_x, pixels_y)
print(f"render_gds.py: wrote {out}")
