# Shared by scripts/flow and scripts/test. Sourced, never run.

# nproc counts OMP_NUM_THREADS as a limit, so the cores are counted before it is set
jobs=$(nproc)
export OMP_NUM_THREADS=1
export TMPDIR=${TMPDIR:-/tmp}

# Children's CPU seconds so far, from the shell's own accounting, into cpu_now. It must run in this
# shell, since a command substitution would count only its own children.
cpu_file=$(mktemp)
trap 'rm -f "$cpu_file"' EXIT
read_cpu() {
  times >"$cpu_file"
  cpu_now=$(awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "%.1f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' \
    "$cpu_file")
}

# phase NAME COMMAND...: runs a step and prints its wall and CPU time
phase() {
  local name=$1
  shift
  local cpu_before cpu_after start status=0
  read_cpu
  cpu_before=$cpu_now
  start=$(date +%s)
  echo "=== $name"
  "$@" || status=$?
  read_cpu
  cpu_after=$cpu_now
  printf 'phase %-22s %6d s wall %8.1f s CPU%s\n' "$name" $(( $(date +%s) - start )) \
    "$(awk -v a="$cpu_after" -v b="$cpu_before" 'BEGIN {print a - b}')" \
    "$( (( status == 0 )) || echo "  FAILED ($status)")"
  return $status
}

build() {
  cmake -S . -B build -DCMAKE_BUILD_TYPE=Release >build/cmake.out 2>&1 || { cat build/cmake.out; return 1; }
  cmake --build build -j "$jobs"
}
