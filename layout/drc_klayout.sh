#!/bin/sh
# ============================================================================
# drc_klayout.sh   kit KLayout DRC deck on the drawn core
# ============================================================================

set -eu

gds=${1:-build/layout/core.gds}
cell=${2:-core}
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
report=$(realpath "${gds%.gds}_klayout.lyrdb")
log=${gds%.gds}_klayout.log

# The deck takes a relative report path from the layout's folder.
rm -f "$report"

# same switches as the sign-off run, on one thread
klayout -b -r "$deck" \
    -rd input="$(realpath "$gds")" -rd top_cell="$cell" -rd report="$report" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 >"$log" 2>&1

if ! grep -q "^release 20" "$log" || [ ! -f "$report" ]; then
    echo "KLayout DRC stopped early, see $log" >&2
    exit 2
fi

items=$(grep -c "<item>" "$report" || true)
echo "KLayout DRC items: $items"
if [ "$items" -ne 0 ]; then
    grep -o "<category>[^<]*</category>" "$report" | sort | uniq -c >&2
    exit 1
fi
