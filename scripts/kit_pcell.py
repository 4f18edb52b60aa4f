# ---------------------------------------------------------------------------
# kit_pcell.py  draws one kit SG13_dev PCell, run in klayout -zz
# ---------------------------------------------------------------------------
#
# klayout -zz -rd device=nmos -rd w=32u -rd l=0.13u -rd ng=16 \
#         -rd out=build/pcell/raw.gds -r scripts/kit_pcell.py
# KLAYOUT_PATH must point at the kit's klayout folder so that SG13_dev loads.

import sys

import pya

wanted = {name: globals().get(name) for name in ("device", "out")}
missing = [name for name, value in wanted.items() if not value]
if missing:
    print(f"kit_pcell.py: missing -rd {' '.join(missing)}", file=sys.stderr)
    sys.exit(2)

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    print("kit_pcell.py: library SG13_dev is not loaded; set KLAYOUT_PATH",
          file=sys.stderr)
    sys.exit(2)

declaration = library.layout().pcell_declaration(device)
if declaration is None:
    print(f"kit_pcell.py: SG13_dev has no PCell {device}", file=sys.stderr)
    sys.exit(2)

# parameters as strings, as the PCells expect
known = {parameter.name for parameter in declaration.get_parameters()}
parameters = {}
for name in ("w", "l", "ng", "model"):
    value = globals().get(name)
    if value is not None:
        if name not in known:
            print(f"kit_pcell.py: {device} has no parameter {name}", file=sys.stderr)
            sys.exit(2)
        parameters[name] = str(value)

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell(f"kit_{device}")
device_cell = layout.create_cell(device, "SG13_dev", parameters)
if device_cell is None:
    print(f"kit_pcell.py: {device} could not be drawn with {parameters}",
          file=sys.stderr)
    sys.exit(2)
top.insert(pya.CellInstArray(device_cell.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
