#!/usr/bin/env bash
# CPU time of the CLK to Q grid of sg13g2_dfrbp_1 in drivedelay sweep and in plain ngspice, one process a deck.
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/common.sh

fail() {
  echo "bench: $*" >&2
  exit 1
}

# TOOLS AND KIT
command -v ngspice >/dev/null || fail "ngspice is not on PATH"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
spiceinit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit
[[ -f $spiceinit ]] || fail "no $spiceinit"
mkdir -p build
build >build/bench-build.out 2>&1 || { cat build/bench-build.out; fail "the build failed"; }

# POINTS AND DECKS
bench=build/bench
rm -rf "$bench"
mkdir -p "$bench/plain"
build/drivedelay points --cell sg13g2_dfrbp_1 --related CLK -o "$bench/points.json"
build/drivedelay decks "$bench/points.json" -o "$bench/plain"
shopt -s nullglob
decks=("$bench"/plain/point-*.sp)
count=${#decks[@]}
(( count > 0 )) || fail "no decks were written"

# DRIVEDELAY SWEEP
read_cpu
before=$cpu_now
build/drivedelay sweep "$bench/points.json" -o "$bench/results.json" -j 1 --cache "$bench/cache" --run-root "$bench/run"
read_cpu
ours=$(awk -v a="$cpu_now" -v b="$before" 'BEGIN { printf "%.1f", a - b }')

# PLAIN NGSPICE
# The worker sets one thread once ngspice has read the .spiceinit, and so do these runs. Without it
# ngspice would start two OpenMP threads.
cp "$spiceinit" "$bench/plain/.spiceinit"
echo "set num_threads=1" >>"$bench/plain/.spiceinit"
export PDK=ihp-sg13g2
cd "$bench/plain"
read_cpu
before=$cpu_now
for (( k = 0; k < count; ++k )); do
  ngspice -b "point-$k.sp" >"point-$k.log" 2>&1 || fail "ngspice stopped on $bench/plain/point-$k.sp, see point-$k.log"
done
read_cpu
plain=$(awk -v a="$cpu_now" -v b="$before" 'BEGIN { printf "%.1f", a - b }')
cd - >/dev/null

# AGREEMENT
build/drivedelay compare "$bench/points.json" "$bench/results.json" "$bench/plain" || fail "the two disagree"

# REPORT
printf '%-16s %3d points %3d processes %8.1f s CPU\n' "drivedelay sweep" "$count" 2 "$ours" "plain ngspice" "$count" \
  "$count" "$plain"
awk -v p="$plain" -v o="$ours" 'BEGIN { printf "plain / ours %.2f\n", p / o }'
