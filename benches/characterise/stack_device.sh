#!/usr/bin/env bash
# Sweeps the log stack device at the corners of the specification and prints
# its gate voltage and the local slope factor n of each decade pair.
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
out=${1:-build/characterise/stack_device}
library="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
mkdir -p "$out"

printf '%-8s %6s %10s %10s %10s %10s\n' corner temp vgs_3n vgs_1u2 n_low n_high
for corner in "tt 27" "tt -40" "tt 85" "ss -40" "ss 85" "ff -40" "ff 85"; do
  set -- $corner
  run="$out/$1_$2"
  mkdir -p "$run"
  sed -e "s|CORNER_LIBRARY|$library|" -e "s|CORNER|$1|" -e "s|TEMPERATURE|$2|" \
    "$here/stack_device.sp" > "$run/deck.sp"
  (cd "$run" && ngspice -b deck.sp > run.log 2>&1) || { echo "ngspice failed in $run" >&2; exit 1; }
  awk -v corner="$1" -v temp="$2" '
    $1 == "vgs" { v[$2 + 0] = $3 }
    $1 == "ut" { ut = $2 }
    END {
      if (ut == "" || length(v) != 5) { print "missing figures for " corner " " temp > "/dev/stderr"; exit 1 }
      low = (v[3e-8] - v[3e-9]) / (ut * log(10))
      high = (v[3e-6] - v[1.2e-7]) / (ut * log(25))
      printf "%-8s %6s %10.4f %10.4f %10.3f %10.3f\n", corner, temp, v[3e-9], v[1.2e-6], low, high
    }' "$run/run.log"
done
