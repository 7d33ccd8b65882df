#!/bin/sh
# the main job: every release cell characterised at tt into lib/tt and checked between grid points,
# the search and start reports, then the RC sweeps of the study
set -eu
. "$(dirname "$0")/setup.sh"
irlpi --work build/irlpi char --all --corner tt --lib lib

# the check in a work folder of its own, so that it shares no cached run with the library;
# the report is written even when the check misses, and the miss fails the job
checked=0
command="irlpi --work build/check check constraints --all --points full"
$command || checked=$?
python tools/constraint_report.py build/check/check/constraints.csv reports/constraint_check.md "$command"
python tools/search_report.py build/irlpi reports/constraint_search.md
python tools/start_report.py build/start reports/clocked_start.md

# the RC sweep case table; its progress goes to the log that the report reads
mkdir -p build/release
echo "release: RC sweeps into build/release, progress in build/release/sweeps.log" >&2
sh tools/sweep_release.sh build/release 2>build/release/sweeps.log
python tools/sweep_report.py build/release reports/sweep_rc.md --log build/release/sweeps.log
exit $checked
