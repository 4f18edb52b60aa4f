# ---------------------------------------------------------------------------
# render_gds.py  draws a GDS cell to a PNG, run in klayout -zz
# ---------------------------------------------------------------------------
#
# klayout -zz -rd gds=build/gds/cascode_s320r4.gds -rd out=doc/x.png \
#         -rd width=1200 -rd height=400 -r scripts/render_gds.py
# -rd texts=1 shows the labels (pad nets), -rd text_size sets their size.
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

view = pya.LayoutView(True)       # editable: labels of subcells can be hidden
view.load_layout(gds, True)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
show_texts = str(globals().get("texts") or "0") == "1"
view.set_config("text-visible", "true" if show_texts else "false")
if show_texts:                     # -rd texts=1: top-cell labels at a readable size
    view.set_config("default-text-size", str(globals().get("text_size") or "20"))
    view.set_config("apply-text-trans", "false")
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell_index
    for cell in layout.each_cell():
        if cell.cell_index() == top:
            continue
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each(pya.Shapes.STexts)]
            for shape in texts:
                cell.shapes(index).erase(shape)
view.max_hier()
view.zoom_fit()
view.save_image(out, pixels_x, pixels_y)
print(f"render_gds.py: wrote {out}")
