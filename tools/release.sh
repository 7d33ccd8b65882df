#!/bin/sh
# the main job: every release cell characterised at tt into lib/tt and checked between grid points,
# the search and start reports, the pi and Ceff check on the held-out nets, then the RC sweeps of the study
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
irlpi --work build/irlpi check leakage || checked=$?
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

# pi and Ceff on every held-out length and receiver load of the study, each net in a work folder of its
# own, and on every driver's default net, which also gives the model's range
held=""
for net in $(python -c "from irlpi.study import read_study
study = read_study()
for driver in study.drivers:
    for length in study.held_out_lengths_um:
        for load in study.held_out_receiver_loads:
            print(f'{driver},{length:g},{load:g}')"); do
    cell=${net%%,*}
    rest=${net#*,}
    length=${rest%%,*}
    load=${rest#*,}
    name="${cell}_M7_${length}um_load${load}"
    irlpi --work "build/heldout/$name" bus --driver "$cell" --layer M7 --length "${length}um" --aggressors 8 \
        --return none --receiver-load "$load" --name "$name"
    held="$held build/heldout/$name/bus/$name/bus.json"
done
for cell in DFFHQNx3_ASAP7_75t_R DHLx2_ASAP7_75t_R SDFHx1_ASAP7_75t_R ICGx1_ASAP7_75t_R; do
    irlpi --work build/irlpi bus --driver $cell --layer M7 --length 300um --aggressors 8 --return none
done
defaults=""
for cell in DFFHQNx1 DFFHQNx3 DHLx2 SDFHx1 ICGx1 ICGx3; do
    defaults="$defaults build/irlpi/bus/${cell}_ASAP7_75t_R_M7_300um_w0.032_s0.032/bus.json"
done
irlpi --work build/heldout-check check pi-ceff --held-out --record $held || checked=$?
irlpi --work build/irlpi check pi-ceff --record $defaults || checked=$?
python tools/pi_ceff_report.py --work build/irlpi --work build/heldout-check

# the RC sweep case table; its progress goes to the log that the report reads
mkdir -p build/release
echo "release: RC sweeps into build/release, progress in build/release/sweeps.log" >&2
sh tools/sweep_release.sh build/release 2>build/release/sweeps.log
python tools/sweep_report.py build/release reports/sweep_rc.md --log build/release/sweeps.log
exit $checked
