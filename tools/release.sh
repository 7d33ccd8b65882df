#!/bin/sh
# the main job: every release cell characterised at tt into lib/tt, then checked between grid points
set -eu
. "$(dirname "$0")/setup.sh"
irlpi --work build/irlpi char --all --corner tt --lib lib

# the report is written even when the check misses, and the miss fails the job
checked=0
command="irlpi --work build/irlpi check constraints --all --points full"
$command || checked=$?
python tools/constraint_report.py build/irlpi/check/constraints.csv reports/constraint_check.md "$command"
exit $checked
