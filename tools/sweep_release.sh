#!/bin/sh
# release run of the RC sweeps: the case table of ICGx3 and the direction curves of the other drivers.
# usage: sh tools/sweep_release.sh [WORK]; JOBS sets the worker count (default: every core)
set -eu
. "$(dirname "$0")/setup.sh"
work=${1:-build/release}
jobs=${JOBS:-$(nproc)}

irlpi_run() {
    irlpi --work "$work" "$@" --jobs "$jobs"
}

# ICGx3 on the default wire, both directions and edges
irlpi_run bus --driver ICGx3_ASAP7_75t_R --length 300um --name ICGx3
irlpi_run sweep --bus ICGx3 --skew=-2200ps:1000ps --step 20ps

# far aggressors: one pair at a time, the wires between held
for pair in "3 5" "2 6" "1 7" "0 8"; do
    irlpi_run sweep --bus ICGx3 --skew=-2200ps:1000ps --step 20ps --direction same --victim-edge rise \
        --active $pair
done

# active count at a skew whose aggressor edges end before the victim clock, on a copy of the bus so that
# its two-skew cases keep apart from the curves above
irlpi_run bus --driver ICGx3_ASAP7_75t_R --length 300um --name ICGx3_count
for active in "3" "3 5" "2 3 5" "2 3 5 6" "1 2 3 5 6" "1 2 3 5 6 7" "0 1 2 3 5 6 7" "0 1 2 3 5 6 7 8"; do
    irlpi_run sweep --bus ICGx3_count --skew=-400ps:-380ps --step 20ps --direction same --victim-edge rise \
        --active $active
done

# the user's own range at the auto step, same direction
irlpi_run bus --driver ICGx3_ASAP7_75t_R --length 300um --name ICGx3_auto
irlpi_run sweep --bus ICGx3_auto --skew=-100ps:200ps --step auto --direction same

# narrow wire at the wide baseline's pitch, the wide baseline and the large load
irlpi_run bus --driver ICGx3_ASAP7_75t_R --length 300um --width 0.032um --keep-pitch-of 0.16um --name ICGx3_narrow
irlpi_run sweep --bus ICGx3_narrow --skew=-2200ps:1000ps --step 20ps --victim-edge rise
irlpi_run bus --driver ICGx3_ASAP7_75t_R --length 300um --width 0.16um --name ICGx3_wide
irlpi_run sweep --bus ICGx3_wide --skew=-2200ps:1000ps --step 20ps --victim-edge rise
irlpi_run bus --driver ICGx3_ASAP7_75t_R --length 300um --receiver-load 32 --name ICGx3_load32
irlpi_run sweep --bus ICGx3_load32 --skew=-2200ps:1000ps --step 20ps --victim-edge rise

# the other drivers on the default wire; the x1 cells recover slowest, so their range starts earlier
irlpi_run bus --driver DFFHQNx3_ASAP7_75t_R --length 300um --name DFFHQNx3
irlpi_run sweep --bus DFFHQNx3 --skew=-2200ps:1000ps --step 20ps
irlpi_run bus --driver DHLx2_ASAP7_75t_R --length 300um --name DHLx2
irlpi_run sweep --bus DHLx2 --skew=-3000ps:1200ps --step 20ps
for driver in DFFHQNx1 SDFHx1 ICGx1; do
    irlpi_run bus --driver ${driver}_ASAP7_75t_R --length 300um --name $driver
    irlpi_run sweep --bus $driver --skew=-3600ps:1200ps --step 20ps
done

# late falling aggressors still pull the rising victim of the x1 drivers back through the receiver
# threshold at 1200 ps, so that curve runs on to the end of the study's span
for driver in DFFHQNx1 SDFHx1 ICGx1; do
    irlpi_run sweep --bus $driver --skew=-3600ps:2000ps --step 20ps --direction opposite --victim-edge rise
done
