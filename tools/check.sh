#!/bin/sh
# the test command: unit tests, the CI sample rebuilt afresh, the constraint check, the default bus and a
# short sweep on it, signoff, the open items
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
stage "set-up"

python -m pytest -q
stage "unit tests"

rm -rf build/irlpi/lib
irlpi --work build/irlpi char --cells DFFHQNx1_ASAP7_75t_R INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R --corner tt
stage "rebuild the CI sample at tt"

# a miss fails CI, after signoff has run
checked=0
irlpi --work build/irlpi check constraints --cells DFFHQNx1_ASAP7_75t_R --points short || checked=$?
stage "constraint check on DFFHQNx1"

irlpi --work build/irlpi bus --driver DFFHQNx1_ASAP7_75t_R --layer M7 --length 300um --aggressors 8 \
    --return none --segments 20
stage "quiet victim on the default bus"

irlpi --work build/irlpi sweep --skew -100ps:200ps --step 100ps
stage "short sweep on the default bus"

verdict=0
signoff run signoff/irlpi.toml || verdict=$?
stage "signoff run"
if [ "$checked" -ne 0 ]; then
    echo "check: irlpi check constraints failed (status $checked); see build/irlpi/check/constraints.csv"
    verdict=1
fi

echo
echo "signoff/pending:"
grep -v -E '^[[:space:]]*(#|$)' signoff/pending || echo "  (empty)"
echo
echo "stage times:$times"
exit $verdict
