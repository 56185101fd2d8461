#!/bin/sh
# Stands in for a single `drivedelay worker` of three points: a cut-off result, a result without
# y.slew, a line of no known kind, one good answer and a last line without its newline
printf 'start 0\ndone 0 {"y.delay":1.0e-12,"y.sl\n' >&3
printf 'start 1\ndone 1 {"y.delay":2.0e-12}\n' >&3
printf 'progress 2 of 3\n' >&3
printf 'start 2\ndone 2 {"y.delay":3.0e-12,"y.slew":3.5e-12}\n' >&3
printf 'start 2' >&3
