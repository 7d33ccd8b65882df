#!/bin/sh
# the main job: every release cell characterised at tt into lib/tt and checked between grid points,
# the search and start reports, then the RC sweeps of the study
set -eu
. "$(dirname "$0")/setup.sh"
# numpy's solver threads fight over the cores in the driver playback
export OPENBLAS_NUM_THREADS=1
irlpi --work build/irlpi char --all --corner tt --lib lib

# the check in a work folder of its own, so that it shares no cached run with the library;
# the report is written even when the check misses, and the miss fails the job
checked=0
command="irlpi --work build/check check constraints --all --points full"
$command || checked=$?
python tools/constraint_report.py build/check/check/constraints.csv reports/constraint_check.md "$command"
python tools/search_report.py build/irlpi reports/constraint_search.md
python tools/start_report.py build/start reports/clocked_start.md

# output current vectors, and the current-source driver into every table load and on the two default nets
irlpi --work build/irlpi check currents || checked=$?
nets=""
for cell in DFFHQNx1_ASAP7_75t_R ICGx3_ASAP7_75t_R; do
    irlpi --work build/irlpi bus --driver $cell --layer M7 --length 300um --aggressors 8 --return none \
        --segments 20
    nets="$nets ${cell}_M7_300um_w0.032_s0.032"
done
irlpi --work build/irlpi check driver --bus $nets || checked=$?
records=""
for net in $nets; do
    records="$records build/irlpi/bus/$net/bus.json"
done
python tools/current_source_report.py --work build/irlpi $records

# the RC sweep case table; its progress goes to the log that the report reads
mkdir -p build/release
echo "release: RC sweeps into build/release, progress in build/release/sweeps.log" >&2
sh tools/sweep_release.sh build/release 2>build/release/sweeps.log
python tools/sweep_report.py build/release reports/sweep_rc.md --log build/release/sweeps.log
exit $checked
