#!/usr/bin/env bash
# Simulates the kit's p-well to deep n-well junction of each island of
# dnw_ring_islands at three corners and prints its capacitance in fF, whole
# and for the area term alone, to set beside Magic's extracted capacitance.
# With --parse it prints the table from existing run folders instead, each
# named CORNER_TEMP as a full run leaves them.
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)

fail() {
  echo "island_junction: $*" >&2
  exit 1
}

header() {
  printf '%-8s %6s %12s %12s %12s %12s\n' corner temp iso1_dnw_ff iso2_dnw_ff iso1_area_ff iso2_area_ff
}

# one table row from a run folder
row() {
  local run=$1 name
  name=$(basename "$run")
  [[ $name == *_* ]] || fail "run folder $run is not named CORNER_TEMP"
  [[ -f $run/run.log ]] || fail "no run log in $run"
  awk -v corner="${name%%_*}" -v temp="${name#*_}" -v file="$run/run.log" '
    BEGIN {
      count = split("iso1_dnw_ff iso2_dnw_ff iso1_area_ff iso2_area_ff", names, " ")
      for (i = 1; i <= count; i++) wanted[names[i]] = 1
      number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    }
    /^Error/ { errors = errors "\n  " $0 }
    $2 == "=" && ($1 in wanted) {
      if ($1 in seen) duplicate = duplicate " " $1
      seen[$1] = $3
    }
    END {
      if (errors != "") problem = problem "\n ngspice reported:" errors
      if (duplicate != "") problem = problem "\n figures printed twice:" duplicate
      for (i = 1; i <= count; i++) {
        if (!(names[i] in seen)) problem = problem "\n figure " names[i] " missing"
        else if (seen[names[i]] !~ number) problem = problem "\n figure " names[i] " is not a number: " seen[names[i]]
      }
      if (problem != "") {
        print "island_junction: " file ":" problem > "/dev/stderr"
        exit 1
      }
      printf "%-8s %6s %12.4f %12.4f %12.4f %12.4f\n", corner, temp, seen[names[1]], seen[names[2]], seen[names[3]], seen[names[4]]
    }' "$run/run.log"
}

# table from existing run folders
if [[ ${1:-} == --parse ]]; then
  shift
  (($# > 0)) || fail "--parse needs one or more run folders"
  header
  for run in "$@"; do
    row "$run"
  done
  exit 0
fi

# tools and kit
out=${1:-build/characterise/island_junction}
command -v ngspice > /dev/null || fail "ngspice is not on PATH"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
library="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
[[ -f $library ]] || fail "no kit library at $library"
mkdir -p "$out"

# corners
header
for corner in "tt 27" "ss -40" "ff 85"; do
  set -- $corner
  run="$out/$1_$2"
  mkdir -p "$run"
  sed -e "s|CORNER_LIBRARY|$library|" -e "s|CORNER|$1|" -e "s|TEMPERATURE|$2|" \
    "$here/island_junction.sp" > "$run/deck.sp"
  (cd "$run" && ngspice -b deck.sp > run.log 2>&1) || fail "ngspice failed in $run, see $run/run.log"
  row "$run"
done
