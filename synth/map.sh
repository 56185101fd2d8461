#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
design=${1:?usage: synth/map.sh DESIGN [LIBRARY_DIR] [OUT_DIR]}
library_dir=${2:-build/lib/nldm/tt}
out_dir=${3:-build/synth}

source_file=$here/$design.v
[[ -f $source_file ]] || source_file=$design
[[ -f $source_file ]] || { echo "synth: no RTL $design.v in $here" >&2; exit 1; }
top=$(basename "$source_file" .v)

shopt -s nullglob
libraries=("$library_dir"/*.lib)
shopt -u nullglob
if (( ${#libraries[@]} == 0 )); then
  echo "synth: no Liberty files in $library_dir" >&2
  exit 1
fi
command -v yosys >/dev/null || { echo "synth: yosys is not on PATH" >&2; exit 1; }

mkdir -p "$out_dir"
netlist=$out_dir/$top.v
log=$out_dir/$top.yosys.log
rm -f "$netlist"

liberty_args=""
read_libraries=""
for library in "${libraries[@]}"; do
  liberty_args+=" -liberty $library"
  read_libraries+="read_liberty -lib $library; "
done

# MAP
# The libraries are read as cells first, so a design may place a cell that dfflibmap can't infer.
# clockgate moves the enable of flip-flops into an integrated clock gate where a library has one.
# -noexpr keeps every cell an instance, so a gate that found no library cell shows as \$_NOT_ and
# the like instead of hiding in an assign.
yosys -q -l "$log" -p "
  $read_libraries
  read_verilog $source_file
  synth -top $top -flatten
  clockgate$liberty_args
  dfflibmap$liberty_args
  opt_clean -purge
  write_verilog -noattr -noexpr $netlist
" || { echo "synth: yosys failed on $top, see $log" >&2; exit 1; }

# INTERNAL CELL CHECK
internal=$(grep -E '^\s*\\\$' "$netlist" | awk '{print $1, $2}' | tr -d '\\' || true)
if [[ -n $internal ]]; then
  echo "synth: $top: Yosys internal cells are left after mapping to $library_dir:" >&2
  echo "$internal" | sed 's/^/  /' >&2
  exit 1
fi

cells=$(awk '/^  [^ ]+ [^ ]+ \($/ {sub(/^\\/, "", $1); count[$1]++} END {for (c in count) printf "%d %s, ", count[c], c}' "$netlist")
echo "synth: $top mapped to ${cells%, } -> $netlist"
