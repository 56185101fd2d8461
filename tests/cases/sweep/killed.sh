#!/bin/sh
# Stands in for `drivedelay worker`. Worker 1 answers its first point, fails its second and is
# killed on its third, the other workers answer all of theirs.
while [ $# -gt 0 ]; do
  case "$1" in
    --jobs) jobs=$2; shift 2 ;;
    --index) index=$2; shift 2 ;;
    --workers) workers=$2; shift 2 ;;
    *) shift ;;
  esac
done
total=$(grep -o '"label":' "$jobs" | wc -l)

n=0
k=$index
while [ "$k" -lt "$total" ]; do
  echo "start $k" >&3
  if [ "$index" -eq 1 ] && [ "$n" -eq 2 ]; then
    kill -9 $$
  fi
  if [ "$index" -eq 1 ] && [ "$n" -eq 1 ]; then
    echo "fail $k y does not cross 0.6 V" >&3
  else
    printf 'done %d {"y.delay":%d.0e-12,"y.slew":%d.5e-12}\n' "$k" $((k + 1)) $((k + 1)) >&3
  fi
  n=$((n + 1))
  k=$((k + workers))
done
