#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# build_driver.sh  the driver tile from its sizes to its merged extraction
# ---------------------------------------------------------------------------
#
# Schematic, layout, package include, Magic's extraction by signoff and the
# merged netlist, in that order. make build runs it with the project's
# Python; a fault build of signoff/driver.toml runs it with python3.
#
#   scripts/build_driver.sh [PYTHON]

set -euo pipefail
python=${1:-python3}
sizes=mbark/driver/sizes.toml

# 1 schematic and layout
"$python" -m mbark.driver.netlist --sizes "$sizes" --out build
"$python" -m mbark.driver.layout --sizes "$sizes" --out build

# 2 package include: the drawn paths' inductance, no capacitor
"$python" -m mbark.driver.package --sizes "$sizes" \
    --paths build/layout/driver_paths.toml --extracted --out build/spice/package.spice

# 3 Magic's netlist, then its fingers merged
signoff extract signoff/driver.toml -D extracted= driver
"$python" -m mbark.driver.merge build/extracted/driver.spice \
    --schematic build/spice/driver.spice --out build/extracted/driver_merged.spice
