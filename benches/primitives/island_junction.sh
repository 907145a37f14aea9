#!/usr/bin/env bash
# Simulates the kit's p-well to deep n-well junction of each island of
# dnw_ring_islands at three corners and prints its capacitance in fF, whole
# and for the area term alone, to set beside Magic's extracted capacitance.
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
out=${1:-build/characterise/island_junction}
library="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
mkdir -p "$out"

printf '%-8s %6s %12s %12s %12s %12s\n' corner temp iso1_dnw_ff iso2_dnw_ff iso1_area_ff iso2_area_ff
for corner in "tt 27" "ss -40" "ff 85"; do
  set -- $corner
  run="$out/$1_$2"
  mkdir -p "$run"
  sed -e "s|CORNER_LIBRARY|$library|" -e "s|CORNER|$1|" -e "s|TEMPERATURE|$2|" \
    "$here/island_junction.sp" > "$run/deck.sp"
  (cd "$run" && ngspice -b deck.sp > run.log 2>&1) || { echo "ngspice failed in $run" >&2; exit 1; }
  awk -v corner="$1" -v temp="$2" '
    $2 == "=" { v[$1] = $3 }
    END {
      if (length(v) != 4) { print "missing figures for " corner " " temp > "/dev/stderr"; exit 1 }
      printf "%-8s %6s %12.4f %12.4f %12.4f %12.4f\n", corner, temp, v["iso1_dnw_ff"], v["iso2_dnw_ff"], v["iso1_area_ff"], v["iso2_area_ff"]
    }' "$run/run.log"
done
