#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# iref_offset.sh  IREF of the fixed-offset reference over corners
# ---------------------------------------------------------------------------

set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
run=$(mktemp -d)
trap 'rm -rf "$run"' EXIT
export PDK=ihp-sg13g2
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"

printf '%-8s %6s %6s %10s\n' corner temp vdd iref_ua
for corner in tt ss ff; do
    for temp in -40 27 85; do
        for vdd in 1.08 1.2 1.32; do
            sed "s/CORNER/$corner/; s/TEMP/$temp/; s/param vdd=1.2/param vdd=$vdd/" \
                "$here/iref_offset.sp" > "$run/run.sp"
            value=$(cd "$run" && ngspice -b run.sp 2>&1 | awk '/^iref_ua/ {print $3}')
            [ -n "$value" ] || { echo "ngspice gave no iref_ua at $corner $temp $vdd" >&2; exit 1; }
            printf '%-8s %6s %6s %10.1f\n' "$corner" "$temp" "$vdd" "$value"
        done
    done
done
