#!/bin/sh
# Stands in for `drivedelay worker`: answers point-N with y.delay = (N + 1) ps, reports 0.25 s of
# CPU time a batch and lists the labels it was given, in order, in its run folder's file handed
while [ $# -gt 0 ]; do
  case "$1" in
    --run-dir) run_dir=$2; shift 2 ;;
    *) shift ;;
  esac
done
mkdir -p "$run_dir"

while read -r command k point <&3; do
  if [ "$command" = cpu ]; then
    echo "cpu 0.25" >&3
    continue
  fi
  label=$(printf '%s\n' "$point" | sed -n 's/.*"label":"\([^"]*\)".*/\1/p')
  echo "$label" >> "$run_dir/handed"
  n=$(printf '%s\n' "$label" | sed -n 's/^point-0*\([0-9][0-9]*\)$/\1/p')
  if [ -z "$n" ]; then
    echo "fail $k the label $label is not point-N" >&3
    continue
  fi
  printf 'done %d {"y.delay":%d.0e-12,"y.slew":%d.5e-12}\n' "$k" $((n + 1)) $((n + 1)) >&3
done
