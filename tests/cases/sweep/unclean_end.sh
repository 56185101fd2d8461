#!/bin/sh
# Stands in for `drivedelay worker`: answers every point and reports its CPU time, but exits with
# status 3 once the driver closes its descriptor
while read -r command k point <&3; do
  case "$command" in
    cpu) echo "cpu 0" >&3 ;;
    *) printf 'done %d {"y.delay":1.0e-12,"y.slew":1.5e-12}\n' "$k" >&3 ;;
  esac
done
exit 3
