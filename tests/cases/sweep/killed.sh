#!/bin/sh
# Stands in for `drivedelay worker`: fails every point labelled failing-N, is killed on every point
# labelled doomed-N and answers the others
while read -r command k point <&3; do
  case "$command $point" in
    cpu*) echo "cpu 0" >&3 ;;
    *'"label":"doomed'*) kill -9 $$ ;;
    *'"label":"failing'*) echo "fail $k y does not cross 0.6 V" >&3 ;;
    *) printf 'done %d {"y.delay":1.0e-12,"y.slew":1.5e-12}\n' "$k" >&3 ;;
  esac
done
