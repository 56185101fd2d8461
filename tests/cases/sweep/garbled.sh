#!/bin/sh
# Stands in for a single `drivedelay worker` of three points: a cut-off result, a result without
# y.slew followed by a line of no known kind, one good answer and a CPU report without its newline
while read -r command k point <&3; do
  case "$command $k" in
    "run 0") printf 'done 0 {"y.delay":1.0e-12,"y.sl\n' >&3 ;;
    "run 1") printf 'done 1 {"y.delay":2.0e-12}\nprogress 2 of 3\n' >&3 ;;
    "run 2") printf 'done 2 {"y.delay":3.0e-12,"y.slew":3.5e-12}\n' >&3 ;;
    *) printf 'cpu 0.0' >&3; exit 0 ;;
  esac
done
