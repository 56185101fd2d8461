#!/bin/sh
# Stands in for `drivedelay worker` and answers each of its points with y.delay = (K + 1) ps
while [ $# -gt 0 ]; do
  case "$1" in
    --jobs) jobs=$2; shift 2 ;;
    --index) index=$2; shift 2 ;;
    --workers) workers=$2; shift 2 ;;
    *) shift ;;
  esac
done
total=$(grep -o '"label":' "$jobs" | wc -l)

k=$index
while [ "$k" -lt "$total" ]; do
  echo "start $k" >&3
  printf 'done %d {"y.delay":%d.0e-12,"y.slew":%d.5e-12}\n' "$k" $((k + 1)) $((k + 1)) >&3
  k=$((k + workers))
done
