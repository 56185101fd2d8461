#!/usr/bin/env bash
# CPU time and accuracy of the CLK to Q grid of sg13g2_dfrbp_1 in drivedelay sweep and in plain ngspice, one process a deck.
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
# The fine decks take the step settings of the reference of drivedelay steps (max_step_ps=1,
# print_step_ps=1, reltol=1e-5, trtol=1), which fill these four placeholders and nothing else.
bench=build/bench
rm -rf "$bench"
mkdir -p "$bench/plain" "$bench/fine"
build/drivedelay points --cell sg13g2_dfrbp_1 --related CLK -o "$bench/points.json"
build/drivedelay decks "$bench/points.json" -o "$bench/plain"
shopt -s nullglob
decks=("$bench"/plain/point-*.sp)
count=${#decks[@]}
(( count > 0 )) || fail "no decks were written"
awk -v points="$count" '
  /^ +"(MAXSTEP|PRINT_STEP)": "[^"]*",?$/ { sub(/": "[^"]*"/, "\": \"1e-12\""); ++changed }
  /^ +"RELTOL": "[^"]*",?$/ { sub(/": "[^"]*"/, "\": \"1e-05\""); ++changed }
  /^ +"TRTOL": "[^"]*",?$/ { sub(/": "[^"]*"/, "\": \"1\""); ++changed }
  { print }
  END { if (changed != 4 * points) { print "set " changed + 0 " step settings for " points " points" >"/dev/stderr"; exit 1 } }
' "$bench/points.json" >"$bench/fine.json" || fail "the step settings of $bench/points.json were not all found"
# 1 ps runs take more time points than the configured limit, as the references of drivedelay steps do
reference_limit=$(awk '$1 == "reference_time_points" { print $3 }' config/runs.toml)
[[ $reference_limit =~ ^[0-9]+$ ]] || fail "no reference_time_points in config/runs.toml"
build/drivedelay decks "$bench/fine.json" -o "$bench/fine" --time-points "$reference_limit"

# DRIVEDELAY SWEEP
read_cpu
before=$cpu_now
build/drivedelay sweep "$bench/points.json" -o "$bench/results.json" -j 1 --cache "$bench/cache" --run-root "$bench/run"
read_cpu
ours=$(awk -v a="$cpu_now" -v b="$before" 'BEGIN { printf "%.1f", a - b }')

# PLAIN NGSPICE
# The worker sets one thread once ngspice has read the .spiceinit, and so do these runs. Without it
# ngspice would start two OpenMP threads.
export PDK=ihp-sg13g2
run_decks() {
  local folder=$1 k
  cp "$spiceinit" "$folder/.spiceinit"
  echo "set num_threads=1" >>"$folder/.spiceinit"
  read_cpu
  before=$cpu_now
  for (( k = 0; k < count; ++k )); do
    (cd "$folder" && ngspice -b "point-$k.sp" >"point-$k.log" 2>&1) ||
      fail "ngspice stopped on $folder/point-$k.sp, see $folder/point-$k.log"
  done
  read_cpu
  spent=$(awk -v a="$cpu_now" -v b="$before" 'BEGIN { printf "%.1f", a - b }')
}
run_decks "$bench/plain"
plain=$spent
run_decks "$bench/fine"
fine=$spent

# AGREEMENT
build/drivedelay compare "$bench/points.json" "$bench/results.json" "$bench/plain" || fail "the sweep and plain ngspice disagree"

# AGAINST THE 1 PS RUN
# compare exits 1 when a figure lies beyond its limit and 2 when one could not be read
against_fine() {
  local status=0
  build/drivedelay compare "$bench/points.json" "$1" "$bench/fine" --within 0.1 --slew-within 0.5 \
    >"$bench/against-fine.out" || status=$?
  cat "$bench/against-fine.out"
  (( status <= 1 )) || fail "compare could not read every figure of $1 and $bench/fine"
  delay_gap=$(awk '$2 == "delay" && $3 == "gap" { print $4 }' "$bench/against-fine.out")
  slew_gap=$(awk '$2 == "slew" && $3 == "gap" { print $4 }' "$bench/against-fine.out")
  [[ -n $delay_gap && -n $slew_gap ]] || fail "compare gave no delay or slew gap for $1"
  within=$(( status == 0 ))
}
against_fine "$bench/results.json"
ours_delay=$delay_gap ours_slew=$slew_gap ours_within=$within
against_fine "$bench/plain"
plain_delay=$delay_gap plain_slew=$slew_gap

# REPORT
echo
printf '%-24s %6s %9s %9s   %s\n' "" points processes "CPU s" "largest gap against 1 ps, delay and slew"
printf '%-24s %6d %9d %9.1f   %+.4f %%  %+.4f %%\n' "drivedelay sweep" "$count" 2 "$ours" "$ours_delay" "$ours_slew" \
  "plain ngspice" "$count" "$count" "$plain" "$plain_delay" "$plain_slew"
printf '%-24s %6d %9d %9.1f\n' "plain ngspice at 1 ps" "$count" "$count" "$fine"
awk -v p="$plain" -v f="$fine" -v o="$ours" 'BEGIN {
  printf "driver overhead, plain / ours at identical settings  %.2f\n", p / o
  printf "fine fixed step, 1 ps / ours                         %.2f\n", f / o
}'
if awk -v f="$fine" -v o="$ours" 'BEGIN { exit !(f >= 10 * o) }' && (( ours_within )); then
  echo "aim met: a tenth of the CPU of the 1 ps decks, delays within 0.1 % and slews within 0.5 % of them"
else
  echo "aim not met: a tenth of the CPU of the 1 ps decks, delays within 0.1 % and slews within 0.5 % of them"
fi
