#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
design=${1:?usage: sta/run.sh DESIGN [LIBRARY_DIR] [NETLIST_DIR] [OUT_DIR]}
export DD_DESIGN=$design
export DD_LIBRARY_DIR=${2:-build/lib/nldm/tt}
export DD_NETLIST=${3:-build/synth}/$design.v
export DD_OUT_DIR=${4:-build/sta}
export DD_SDF=$DD_OUT_DIR/$design.sdf
export DD_CONSTRAINTS_DIR=${DD_CONSTRAINTS_DIR:-$here}  # conditions.sdc and DESIGN.sdc

command -v sta >/dev/null || { echo "sta: sta is not on PATH" >&2; exit 1; }
[[ -f $DD_NETLIST ]] || { echo "sta: no mapped netlist $DD_NETLIST; run synth/map.sh $design first" >&2; exit 1; }
for constraints in conditions.sdc "$design.sdc"; do
  [[ -f $DD_CONSTRAINTS_DIR/$constraints ]] || { echo "sta: no constraints $DD_CONSTRAINTS_DIR/$constraints" >&2; exit 1; }
done
mkdir -p "$DD_OUT_DIR"

# Any warning or error fails a run, since a library or netlist that sta half read still times.
run() {
  local script=$1 log=$2 status=0
  sta -no_init -no_splash -exit "$script" >"$log" 2>&1 || status=$?
  if (( status != 0 )) || grep -qiE '\b(warning|error)\b' "$log"; then
    grep -iE 'warning|error' "$log" >&2 || tail -n 20 "$log" >&2
    echo "sta: $(basename "$script") failed on $design (status $status), see $log" >&2
    exit 1
  fi
}

# TIMING
rm -f "$DD_SDF" "$DD_OUT_DIR/$design".{paths,conditions,clocks}.csv
run "$here/timing.tcl" "$DD_OUT_DIR/$design.timing.log"
grep -E '^sta: ' "$DD_OUT_DIR/$design.timing.log"

# SDF READBACK
run "$here/readback.tcl" "$DD_OUT_DIR/$design.readback.log"
unannotated=$(awk '/^-+$/ {last = 1; next} last && NF == 3 {total = $1; missing = $3} {last = 0} END {print total "," missing}' \
  "$DD_OUT_DIR/$design.readback.log")
if [[ $unannotated != *,0 || $unannotated == ,* ]]; then
  echo "sta: $design: arcs left without an SDF delay (total,missing = $unannotated), see $DD_OUT_DIR/$design.readback.log" >&2
  exit 1
fi
echo "sta: $design: $DD_SDF reads back in a fresh session without warnings"
