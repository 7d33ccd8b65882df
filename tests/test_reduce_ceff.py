import math

import pytest

from irlpi.errors import IrlpiError
from irlpi.liberty.table import Table
from irlpi.reduce import ceff as module
from irlpi.reduce.ceff import effective_capacitance, ramp_share
from irlpi.reduce.driver import Conventions
from irlpi.reduce.moments import Pi

# ps, fF and mA, 0.7 V, slews between 20 and 80 percent with a derate of 0.5, so that a transition T is a
# full-swing ramp of T * 0.5 / 0.6 and the delay threshold is reached at half of that
UNITS = Conventions(1e-12, 1e-15, 1e-3, 0.0, 0.7, 50.0, 50.0, 20.0, 80.0, 20.0, 80.0, 0.5)
EDGE = UNITS.edge("rise")
RAMP_PER_TRANSITION = 0.5 / 0.6

SLEWS = (5.0, 20.0, 80.0)
LOADS = (2.0, 8.0, 32.0, 64.0)
TRANSITION = Table(SLEWS, LOADS, ((6.0, 14.0, 45.0, 88.0), (9.0, 18.0, 50.0, 95.0), (20.0, 31.0, 66.0, 115.0)))
DELAY = Table(SLEWS, LOADS, ((4.0, 9.0, 27.0, 51.0), (10.0, 15.0, 34.0, 59.0), (30.0, 36.0, 57.0, 84.0)))
# transition growing about five times as fast with load, for slow settling
STEEP = Table(SLEWS, LOADS, ((6.0, 40.0, 170.0, 350.0), (9.0, 45.0, 180.0, 360.0), (20.0, 60.0, 200.0, 390.0)))


# hand calculation

def bilinear(table, slew, load):
    """Bilinear interpolation written out from the four corners around (slew, load)."""
    def interval(index, value):
        for position in range(len(index) - 1):
            if index[position] <= value <= index[position + 1]:
                return position, (value - index[position]) / (index[position + 1] - index[position])
        raise AssertionError(f"{value} is off the index {index}")

    row, u = interval(table.index_1, slew)
    column, v = interval(table.index_2, load)
    values = table.values
    return ((1 - u) * (1 - v) * values[row][column] + (1 - u) * v * values[row][column + 1]
            + u * (1 - v) * values[row + 1][column] + u * v * values[row + 1][column + 1])


def charge_share(pi, transition_s):
    # C near + C far (1 - tau / t (1 - exp(-t / tau))) at t = half the ramp
    elapsed = 0.5 * transition_s * RAMP_PER_TRANSITION
    constant = pi.resistance_ohm * pi.far_f
    return pi.near_f + pi.far_f * (1 - constant / elapsed * (1 - math.exp(-elapsed / constant)))


def following(pi, table, slew, capacitance_f):
    return charge_share(pi, bilinear(table, slew, capacitance_f / 1e-15) * 1e-12)


def hand_history(pi, table, slew, settled, steps):
    history = [pi.total_f]
    for _ in range(steps):
        history.append(following(pi, table, slew, history[-1]))
        if abs(history[-1] - history[-2]) < settled * history[-2]:
            break
    return history


def fixed_point(pi, table, slew):
    """Bisection of C = share(C) between C near and the total, where the share is above C at the bottom."""
    low, high = pi.near_f, pi.total_f
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if following(pi, table, slew, middle) > middle else (low, middle)
    return (low + high) / 2


def contraction(pi, table, slew, capacitance_f):
    step = capacitance_f * 1e-6
    return (following(pi, table, slew, capacitance_f + step)
            - following(pi, table, slew, capacitance_f - step)) / (2 * step)


# ramp share

def test_ramp_share_against_its_closed_form():
    pi = Pi(6e-15, 1500.0, 24e-15)
    # t = 0.4 * 30 ps = 12 ps against tau = 36 ps
    expected = 6e-15 + 24e-15 * (1 - 3 * (1 - math.exp(-1 / 3)))
    assert ramp_share(pi, 30e-12, 0.4) == pytest.approx(expected, rel=1e-12, abs=0)
    assert ramp_share(pi, 30e-12, 0.4) == pytest.approx(9.5903e-15, rel=1e-4, abs=0)


def test_ramp_share_runs_from_c_near_to_the_total():
    # a far capacitor behind a tiny resistance follows the ramp but for C far tau / t, and one behind a huge
    # one takes no charge
    short = ramp_share(Pi(6e-15, 1e-6, 24e-15), 30e-12, 0.5)
    assert short == pytest.approx(30e-15 - 24e-15 * 24e-21 / 15e-12, rel=1e-12, abs=0)
    assert ramp_share(Pi(6e-15, 1e-9, 24e-15), 30e-12, 0.5) == pytest.approx(30e-15, rel=1e-11, abs=0)
    assert ramp_share(Pi(6e-15, 1e15, 24e-15), 30e-12, 0.5) == pytest.approx(6e-15, rel=1e-11, abs=0)
    # a long time constant leaves C far t / (2 tau) of its charge
    assert ramp_share(Pi(6e-15, 1e6, 24e-15), 30e-12, 0.5) == pytest.approx(6e-15 + 24e-15 * 15e-12 / 48e-9,
                                                                             rel=1e-6, abs=0)


@pytest.mark.parametrize("ramp, level", [(0.0, 0.5), (-1e-12, 0.5), (30e-12, 0.0), (30e-12, 1.0)])
def test_ramp_share_refuses_a_ramp_with_no_charge(ramp, level):
    with pytest.raises(IrlpiError, match="has no charge share"):
        ramp_share(Pi(6e-15, 1500.0, 24e-15), ramp, level)


# the iteration against the hand iteration and the fixed point

@pytest.mark.parametrize("pi, slew, interval", [
    # slew between 5 and 20, Ceff between 8 and 32
    (Pi(8e-15, 1500.0, 24e-15), 12.0, (8.0, 32.0)),
    # the last interval of both axes
    (Pi(30e-15, 400.0, 25e-15), 50.0, (32.0, 64.0)),
])
def test_ceff_off_the_grid_against_the_hand_iteration(pi, slew, interval):
    result = effective_capacitance(pi, DELAY, TRANSITION, slew, UNITS, EDGE)
    history = hand_history(pi, TRANSITION, slew, 1e-3, 20)
    value = result.capacitance_f / 1e-15
    assert interval[0] < value < interval[1]
    assert result.steps == len(history) - 1
    assert result.history_f == pytest.approx(history, rel=1e-12, abs=0)
    assert result.capacitance_f == pytest.approx(history[-1], rel=1e-12, abs=0)
    assert result.delay_s == pytest.approx(bilinear(DELAY, slew, value) * 1e-12, rel=1e-12, abs=0)
    assert result.transition_s == pytest.approx(bilinear(TRANSITION, slew, value) * 1e-12, rel=1e-12, abs=0)

    # the map contracts by about 0.16 and 0.11 here, so the last 0.1 percent step leaves the result within
    # 0.16 / 0.84 of 0.1 percent of the fixed point
    fixed = fixed_point(pi, TRANSITION, slew)
    assert contraction(pi, TRANSITION, slew, fixed) < 0.17
    assert result.capacitance_f == pytest.approx(fixed, rel=2e-4, abs=0)


def test_ceff_of_a_fall_uses_the_fall_thresholds():
    # fall thresholds of 30 and 90 percent make a transition a ramp of T * 0.5 / 0.6 as the rise's do, so the
    # answer matches the rise; 10 and 90 would not
    units = Conventions(1e-12, 1e-15, 1e-3, 0.0, 0.7, 50.0, 50.0, 20.0, 80.0, 30.0, 90.0, 0.5)
    pi = Pi(8e-15, 1500.0, 24e-15)
    fall = effective_capacitance(pi, DELAY, TRANSITION, 12.0, units, units.edge("fall"))
    rise = effective_capacitance(pi, DELAY, TRANSITION, 12.0, UNITS, EDGE)
    assert fall.capacitance_f == pytest.approx(rise.capacitance_f, rel=1e-12, abs=0)
    other = Conventions(1e-12, 1e-15, 1e-3, 0.0, 0.7, 50.0, 50.0, 20.0, 80.0, 10.0, 90.0, 0.5)
    assert effective_capacitance(pi, DELAY, TRANSITION, 12.0, other, other.edge("fall")).capacitance_f \
        != pytest.approx(rise.capacitance_f, rel=1e-3, abs=0)


# lookups outside the grid

def test_a_slew_just_past_the_last_index_is_refused():
    with pytest.raises(IrlpiError, match=r"Ceff step 1 at 30 library units: index_1 80.01 lies outside"):
        effective_capacitance(Pi(8e-15, 1500.0, 22e-15), DELAY, TRANSITION, 80.01, UNITS, EDGE)


def near_for(target_f, far_f, resistance, slew):
    """C near that puts the fixed point at target_f, from C = C near + C far (1 - lag(T(C)))."""
    return target_f - charge_share(Pi(0.0, resistance, far_f), bilinear(TRANSITION, slew, target_f / 1e-15) * 1e-12)


def test_a_ceff_step_below_the_first_load_is_refused_and_one_just_above_accepted():
    # C near puts the fixed point on the first load of 2 fF, and is then moved 0.02 fF either way
    near = near_for(2e-15, 20e-15, 3e4, 12.0)
    with pytest.raises(IrlpiError, match=r"Ceff step \d+ at 1.9\d* library units: index_2 1.9\d* lies outside"):
        effective_capacitance(Pi(near - 0.02e-15, 3e4, 20e-15), DELAY, TRANSITION, 12.0, UNITS, EDGE)

    result = effective_capacitance(Pi(near + 0.02e-15, 3e4, 20e-15), DELAY, TRANSITION, 12.0, UNITS, EDGE)
    assert 2e-15 < result.capacitance_f < 2.03e-15
    assert min(result.history_f) > 2e-15


def test_a_net_just_beyond_the_load_index_is_refused_naming_the_load():
    with pytest.raises(IrlpiError, match=r"beyond the load index, whose last value is 64; the library needs "
                                         r"a load of 64.01"):
        effective_capacitance(Pi(40e-15, 100.0, 24.01e-15), DELAY, TRANSITION, 20.0, UNITS, EDGE)
    inside = effective_capacitance(Pi(40e-15, 100.0, 23.99e-15), DELAY, TRANSITION, 20.0, UNITS, EDGE)
    assert 40.0 < inside.capacitance_f / 1e-15 < 63.99


def test_tables_on_different_grids_are_refused():
    other = Table(SLEWS, (2.0, 8.0, 32.0, 65.0), TRANSITION.values)
    with pytest.raises(IrlpiError, match="different grids"):
        effective_capacitance(Pi(8e-15, 1500.0, 24e-15), DELAY, other, 12.0, UNITS, EDGE)


# the step limit

def slow_case():
    # the steep table contracts the map by about 0.56 per step, so the relative change falls from 0.6 at
    # step 1 to about 2e-5 at step 20; SETTLED is placed between the hand iteration's changes
    pi = Pi(3e-15, 2000.0, 50e-15)
    history = hand_history(pi, STEEP, 12.0, 0.0, 25)
    changes = [abs(later - earlier) / earlier for earlier, later in zip(history, history[1:])]
    assert 0.5 < contraction(pi, STEEP, 12.0, fixed_point(pi, STEEP, 12.0)) < 0.6
    assert all(later < earlier for earlier, later in zip(changes, changes[1:]))
    return pi, history, changes


def test_ceff_settling_exactly_at_the_last_step_passes(monkeypatch):
    pi, history, changes = slow_case()
    assert module.STEPS == 20
    # change 19 is above the threshold and change 20 below it
    monkeypatch.setattr(module, "SETTLED", math.sqrt(changes[18] * changes[19]))
    result = effective_capacitance(pi, DELAY, STEEP, 12.0, UNITS, EDGE)
    assert result.steps == 20
    assert result.history_f == pytest.approx(history[:21], rel=1e-12, abs=0)


def test_ceff_needing_one_step_more_fails(monkeypatch):
    pi, history, changes = slow_case()
    monkeypatch.setattr(module, "SETTLED", math.sqrt(changes[19] * changes[20]))
    with pytest.raises(IrlpiError, match="not settled after 20 steps"):
        effective_capacitance(pi, DELAY, STEEP, 12.0, UNITS, EDGE)


def test_the_slow_case_settles_in_few_steps_at_the_shipped_threshold():
    pi, history, changes = slow_case()
    result = effective_capacitance(pi, DELAY, STEEP, 12.0, UNITS, EDGE)
    expected = next(step for step, change in enumerate(changes, 1) if change < 1e-3)
    assert result.steps == expected
    assert result.capacitance_f == pytest.approx(history[expected], rel=1e-12, abs=0)
