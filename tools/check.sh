#!/bin/sh
# the test command: unit tests, the CI sample rebuilt afresh, the constraint check, the output current and
# leakage checks, the default bus, the current-source driver and a short sweep on the bus, the pi and Ceff
# check on the default bus and the held-out ICGx3 net, signoff, the open items
set -eu
times=""
stage_start=$(date +%s)
stage() {
    now=$(date +%s)
    times="$times
  $(printf '%-34s %5d s' "$1" $((now - stage_start)))"
    stage_start=$now
}

. "$(dirname "$0")/setup.sh"
# numpy's solver threads fight over two cores in the driver playback
export OPENBLAS_NUM_THREADS=1
stage "set-up"

python -m pytest -q
stage "unit tests"

rm -rf build/irlpi/lib
irlpi --work build/irlpi char --cells DFFHQNx1_ASAP7_75t_R INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R --corner tt
stage "rebuild the CI sample at tt"

# a miss fails CI, after signoff has run
checked=0
irlpi --work build/irlpi check constraints --cells DFFHQNx1_ASAP7_75t_R INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R \
    --points short || checked=$?
stage "constraint and energy check"

currents=0
irlpi --work build/irlpi check currents || currents=$?
stage "output current check on lib/tt"

leakage=0
irlpi --work build/irlpi check leakage || leakage=$?
irlpi --work build/irlpi-rebuilt check leakage --lib build/irlpi/lib || leakage=$?
stage "leakage check on lib/tt and the rebuilt sample"

irlpi --work build/irlpi bus --driver DFFHQNx1_ASAP7_75t_R --layer M7 --length 300um --aggressors 8 \
    --return none --segments 20
stage "quiet victim on the default bus"

driver=0
irlpi --work build/irlpi check driver --bus DFFHQNx1_ASAP7_75t_R_M7_300um_w0.032_s0.032 || driver=$?
stage "driver playback on lib/tt and the bus"

irlpi --work build/irlpi sweep --skew -100ps:200ps --step 100ps
stage "short sweep on the default bus"

# the strongest study driver on the longest held-out wire
irlpi --work build/irlpi bus --driver ICGx3_ASAP7_75t_R --layer M7 --length 500um --aggressors 8 \
    --return none --receiver-load 16 --name ICGx3_ASAP7_75t_R_M7_500um_load16
stage "quiet victim on the held-out ICGx3 net"

reduced=0
irlpi --work build/irlpi check pi-ceff --playback --bus DFFHQNx1_ASAP7_75t_R_M7_300um_w0.032_s0.032 \
    ICGx3_ASAP7_75t_R_M7_500um_load16 || reduced=$?
stage "pi and Ceff check on two nets"

verdict=0
signoff run signoff/irlpi.toml || verdict=$?
stage "signoff run"
if [ "$checked" -ne 0 ]; then
    echo "check: irlpi check constraints failed (status $checked); see build/irlpi/check/constraints.csv"
    verdict=1
fi
if [ "$currents" -ne 0 ]; then
    echo "check: irlpi check currents failed (status $currents); see build/irlpi/check/currents.csv"
    verdict=1
fi
if [ "$leakage" -ne 0 ]; then
    echo "check: irlpi check leakage failed (status $leakage); see build/irlpi/check/leakage.csv and" \
        "build/irlpi-rebuilt/check/leakage.csv"
    verdict=1
fi
if [ "$driver" -ne 0 ]; then
    echo "check: irlpi check driver failed (status $driver); see build/irlpi/check/driver.csv"
    verdict=1
fi
if [ "$reduced" -ne 0 ]; then
    echo "check: irlpi check pi-ceff failed (status $reduced); see build/irlpi/check/pi_ceff.csv"
    verdict=1
fi

echo
echo "signoff/pending:"
grep -v -E '^[[:space:]]*(#|$)' signoff/pending || echo "  (empty)"
echo
echo "stage times:$times"
exit $verdict
