#!/bin/sh
# Stands in for `drivedelay worker`, answers its points but exits 0 when it is given point-02
while read -r command k point <&3; do
  case "$command $point" in
    cpu*) echo "cpu 0" >&3 ;;
    *'"label":"point-02"'*) exit 0 ;;
    *) printf 'done %d {"y.delay":1.0e-12,"y.slew":1.5e-12}\n' "$k" >&3 ;;
  esac
done
