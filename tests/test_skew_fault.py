import re
from pathlib import Path

import pytest

import irlpi
from irlpi.bus.geometry import build_bus
from irlpi.bus.run import BusRun
from irlpi.sweep.run import Case, case_rows, case_sweep, lead_for

ROOT = Path(__file__).resolve().parent.parent
VICTIM = "ICGx3_ASAP7_75t_R"
# same-direction rising curve of the default ICGx3 net, release run sweep-tt-20261221T065043Z with the
# same lead: 2.2 ns early the change lies 0.19 ps from the settled run, and at -200 ps the aggressors pull
# the victim 106.6 ps early while at +200 ps they change it by 0.16 ps, so a skew that moved the victim
# instead would show here
SETTLED_SKEW = -2200e-12
STEEP_SKEW = -200e-12
STEEP_CHANGE_PS = -106.6
SETTLED_PS = 0.5
STEEP_PS = 1.0


def test_code_under_test_is_this_checkout():
    assert Path(irlpi.__file__).resolve().is_relative_to(ROOT), irlpi.__file__


def test_skew_moves_the_aggressors_and_not_the_victim(kit, tmp_path):
    run = BusRun(kit, "tt", tmp_path, 2, VICTIM, "INVx2_ASAP7_75t_R", "INVx2_ASAP7_75t_R", 1.0)
    skews = (SETTLED_SKEW, STEEP_SKEW)
    sweep = case_sweep(run, build_bus(kit), 20, Case("same", "rise"), skews, lead_for(run.corner, skews[0]),
                       "sweep-tt-fault default")
    run.engine.run([sweep])
    quiet, settled, rows = case_rows(run, sweep)

    misses = []
    far = rows[0]["delay_change_ps"] - (settled["delay"] - quiet["delay"]) * 1e12
    if abs(far) > SETTLED_PS:
        misses.append(f"at {SETTLED_SKEW * 1e12:g} ps the delay is {far:+.2f} ps off the settled run")
    steep = rows[1]["delay_change_ps"]
    if abs(steep - STEEP_CHANGE_PS) > STEEP_PS:
        misses.append(f"at {STEEP_SKEW * 1e12:g} ps the delay change is {steep:.2f} ps, not "
                      f"{STEEP_CHANGE_PS} ps as on the measured curve")
    clocks = {tuple(re.findall(r"^alterparam (\w+_CLK=\S+)$", point.block, flags=re.M)) for point in sweep.points}
    if len(clocks) != 1:
        misses.append(f"the victim clock source takes {len(clocks)} forms over the skews")
    assert not misses, "skew on the victim: " + "; ".join(misses)
