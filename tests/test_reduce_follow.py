import math

import numpy as np
import pytest

from irlpi.errors import IrlpiError
from irlpi.liberty.current import CurrentTable, CurrentVector
from irlpi.liberty.table import Table
from irlpi.reduce import textbook
from irlpi.reduce.ceff import Ceff
from irlpi.reduce.driver import Conventions, crossing, drive, edge_figures, measure_delay, measure_transition
from irlpi.reduce.follow import follow
from irlpi.reduce.network import Network
from irlpi.reduce.source import CeffSource

# ps, fF and mA on a 0.7 V swing with 20 and 80 percent slew thresholds and a derate of 0.5
UNITS = Conventions(1e-12, 1e-15, 1e-3, 0.0, 0.7, 50.0, 50.0, 20.0, 80.0, 20.0, 80.0, 0.5)
# a 1 V swing with 10 and 90 percent thresholds and sample fractions of 0.1, 0.5 and 0.9, so that the
# delay and slew thresholds fall on samples
PLAIN = Conventions(1e-12, 1e-15, 1e-3, 0.0, 1.0, 50.0, 50.0, 10.0, 90.0, 10.0, 90.0, 1.0)
FRACTIONS = (0.1, 0.5, 0.9)


def rc(resistance, capacitance, pin=1e-15):
    """Node 0, a series resistance and a grounded capacitance at node 1."""
    conductance = 1 / resistance
    return np.array([[conductance, -conductance], [-conductance, conductance]]), np.diag([pin, capacitance])


def lumped(time, start, ramp, constant):
    """Share of the swing on a capacitor behind a time constant, driven by a ramp of ramp seconds from start."""
    elapsed = time - start
    if elapsed <= 0:
        return 0.0
    if ramp == 0:
        return 1 - math.exp(-elapsed / constant)
    if elapsed <= ramp:
        return (elapsed - constant * (1 - math.exp(-elapsed / constant))) / ramp
    return 1 - constant * (math.exp(ramp / constant) - 1) * math.exp(-elapsed / constant) / ramp


def lumped_time(level, start, ramp, constant):
    """When the lumped capacitor reaches a share of the swing, by bisection of the closed form."""
    low, high = start, start + ramp + 60 * constant
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if lumped(middle, start, ramp, constant) < level else (low, middle)
    return (low + high) / 2


# follow against the closed form of a ramp into R and C

def test_follow_gives_the_ramp_response_of_a_single_rc():
    # 0.7 V in 50 ps from 10 ps into 1 kohm and 20 fF (tau 20 ps); the trapezoidal rule at 0.1 ps misses the
    # closed form by (h / tau)^2 / 12, about 2e-6 of the figures
    start, ramp, constant = 10e-12, 50e-12, 20e-12
    grid, pin, out = follow([start, start + ramp, 400e-12], [0.0, 0.7, 0.7], *rc(1000.0, 20e-15), [1], 0.63)
    assert grid[0] == start
    assert np.diff(grid) == pytest.approx(np.full(len(grid) - 1, 0.1e-12), rel=1e-9, abs=0)
    assert pin[0] == 0.0
    assert pin[1:] == pytest.approx(np.clip((grid[1:] - start) / ramp, 0, 1) * 0.7, rel=1e-9, abs=0)
    # stopped on the first step past 0.63 V
    assert out[-1, 0] >= 0.63 > out[-2, 0]

    for level in (0.1, 0.5, 0.9):
        assert crossing(grid, out[:, 0], level * 0.7) == pytest.approx(lumped_time(level, start, ramp, constant),
                                                                       rel=2e-6, abs=0)
    late = grid >= start + 20e-12
    expected = [0.7 * lumped(time, start, ramp, constant) for time in grid[late]]
    assert out[late, 0] == pytest.approx(expected, rel=5e-6, abs=0)


def test_follow_takes_a_given_step_and_waits_for_every_node():
    # two sections, node 2 the slower; a 0.05 ps step
    conductance = np.array([[1e-3, -1e-3, 0.0], [-1e-3, 1.5e-3, -0.5e-3], [0.0, -0.5e-3, 0.5e-3]])
    capacitance = np.diag([1e-15, 10e-15, 10e-15])
    grid, _, out = follow([0.0, 30e-12, 2e-9], [0.0, 1.0, 1.0], conductance, capacitance, [1, 2], 0.9,
                          step=0.05e-12)
    assert np.diff(grid) == pytest.approx(np.full(len(grid) - 1, 0.05e-12), rel=1e-9, abs=0)
    assert np.all(out[-1] >= 0.9)
    assert out[-2, 1] < 0.9 <= out[-2, 0]


def test_a_waveform_not_at_rest_is_refused():
    with pytest.raises(IrlpiError, match="starts 0.01 V off its rail, not at rest"):
        follow([0.0, 50e-12, 1e-9], [0.01, 0.7, 0.7], *rc(1000.0, 20e-15), [1], 0.63)


@pytest.mark.parametrize("times, progress", [([0.0, 50e-12, 50e-12], [0.0, 0.7, 0.7]),
                                             ([0.0, 50e-12, 40e-12], [0.0, 0.7, 0.7]),
                                             ([0.0, 50e-12], [0.0, 0.7, 0.7]),
                                             ([0.0], [0.0])])
def test_a_waveform_without_increasing_times_is_refused(times, progress):
    with pytest.raises(IrlpiError, match="two or more points at increasing times"):
        follow(times, progress, *rc(1000.0, 20e-15), [1], 0.63)


@pytest.mark.parametrize("nodes", [[0], [2], [1, 2], [-1]])
def test_nodes_outside_the_network_are_refused(nodes):
    with pytest.raises(IrlpiError, match=r"must lie between 1 and 1"):
        follow([0.0, 50e-12, 1e-9], [0.0, 0.7, 0.7], *rc(1000.0, 20e-15), nodes, 0.63)


def test_a_waveform_that_ends_too_early_is_refused():
    # after a 50 ps ramp into tau = 20 ps the node passes 0.9 of the swing 20 ln(0.4 (e^2.5 - 1) / 0.1) after
    # the ramp starts, at 76.0 ps
    assert lumped_time(0.9, 0.0, 50e-12, 20e-12) == pytest.approx(76.0e-12, rel=1e-3, abs=0)
    with pytest.raises(IrlpiError, match=r"ends at 7.5e-11 s before the network passes 0.63 V \(node 1 at 0.62"):
        follow([0.0, 50e-12, 75e-12], [0.0, 0.7, 0.7], *rc(1000.0, 20e-15), [1], 0.63)
    assert follow([0.0, 50e-12, 77e-12], [0.0, 0.7, 0.7], *rc(1000.0, 20e-15), [1], 0.63)[2][-1, 0] >= 0.63


def test_a_waveform_that_never_leaves_its_rail_is_refused():
    with pytest.raises(IrlpiError, match="never leaves its rail"):
        follow([0.0, 50e-12, 1e-9], [0.0, 0.0, 0.0], *rc(1000.0, 20e-15), [1], 0.63)


# the Ceff source

# currents in mA with sample times and reference times in ps
REFERENCES = {10.0: 5.0, 20.0: 10.0}
SPARSE = {
    (10.0, 1.0): ((6.0, 9.0, 12.0), (0.1, 0.2, 0.1)),
    (10.0, 2.0): ((7.0, 11.0, 15.0), (0.15, 0.3, 0.15)),
    (20.0, 1.0): ((12.0, 15.8, 18.8), (0.08, 0.18, 0.12)),
    (20.0, 2.0): ((14.0, 19.0, 23.2), (0.12, 0.28, 0.16)),
}
# a current straight in time between samples carries the load's 0.4 fC per fF between these samples, and
# the vectors of the second slew are those of the first 5 ps later, so that every interpolated vector does too
CARRYING = {
    (10.0, 1.0): ((6.0, 8.5, 10.5), (0.08, 0.24, 0.16)),
    (10.0, 2.0): ((6.0, 8.5, 10.5), (0.16, 0.48, 0.32)),
    (20.0, 1.0): ((11.0, 13.5, 15.5), (0.08, 0.24, 0.16)),
    (20.0, 2.0): ((11.0, 13.5, 15.5), (0.16, 0.48, 0.32)),
}


def current_table(samples, direction="rise"):
    sign = 1.0 if direction == "rise" else -1.0
    vectors = {key: CurrentVector(*key, REFERENCES[key[0]], times, tuple(sign * current for current in currents))
               for key, (times, currents) in samples.items()}
    return CurrentTable(direction, (10.0, 20.0), (1.0, 2.0), vectors)


@pytest.mark.parametrize("time_ps, progress, expected, region", [
    # at 0.5 V the Ceff run passes at 9 ps with 0.2 mA; ahead at 7.5 ps its current was 0.125 mA, the
    # straight 0.15 mA between 0.1 and 0.2 mA less the parabola that brings the interval's charge from
    # 0.45 fC to the load's 0.4 fC (1 fF over 0.4 V), whose mean is 0.0167 mA and middle 0.025 mA
    (7.5, 0.5, 0.125, 1),
    # at 0.9 V it passes at 12 ps with 0.1 mA; ahead at 10.5 ps its current was 0.125 mA likewise
    (10.5, 0.9, 0.125, 1),
    # behind: at 0.5 V and 10.5 ps the run had passed with 0.2 mA, its current at 10.5 ps was 0.15
    (10.5, 0.5, 0.2, -1),
    # at 0.1 V and 7.5 ps: passed at 6 ps with 0.1 mA, against 0.15 mA at 7.5 ps
    (7.5, 0.1, 0.1, -1),
])
def test_the_source_takes_the_time_current_ahead_and_the_voltage_current_behind(time_ps, progress, expected,
                                                                                region):
    source = CeffSource.at(current_table(SPARSE), 10.0, 1.0, PLAIN, FRACTIONS)
    current, found = source.current_at(time_ps * 1e-12, progress)
    assert current / 1e-3 == pytest.approx(expected, rel=1e-9, abs=0)
    assert found == region


def test_the_source_of_a_fall_gives_the_same_magnitudes():
    source = CeffSource.at(current_table(SPARSE, "fall"), 10.0, 1.0, PLAIN, FRACTIONS)
    assert source.current_at(7.5e-12, 0.5)[0] / 1e-3 == pytest.approx(0.125, rel=1e-9, abs=0)
    assert source.current_at(10.5e-12, 0.5)[0] / 1e-3 == pytest.approx(0.2, rel=1e-9, abs=0)
    # into the pin, a fall sinks current
    assert source.current(10.5e-12, 0.5) / 1e-3 == pytest.approx(-0.2, rel=1e-9, abs=0)


def test_the_source_past_its_last_sample_holds_the_last_current():
    source = CeffSource.at(current_table(SPARSE), 10.0, 1.0, PLAIN, FRACTIONS)
    assert source.timed_current(20e-12) / 1e-3 == pytest.approx(0.1, rel=1e-9, abs=0)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_the_source_on_a_lumped_ceff_gives_the_vectors_own_delay(direction):
    # at slew 12.5 the reference is 6.25 ps and the samples lie 1, 3.5 and 5.5 ps after it at every load, so
    # the delay is 3.5 ps and the transition 4.5 ps
    source = CeffSource.at(current_table(CARRYING, direction), 12.5, 1.5, PLAIN, FRACTIONS)
    assert source.reference_time == pytest.approx(6.25e-12, rel=1e-12, abs=0)
    response = drive(source, [[0.0]], [[1.5e-15]])
    assert measure_delay(source, response) == pytest.approx(3.5e-12, rel=1e-6, abs=0)
    # past the middle sample the pin first rides the Ceff run's trajectory on the voltage current and then
    # runs ahead of it on the time current, which is the larger there. Taking the larger of the two brings
    # the 90 percent point 6.6 fs early (4.4934 ps against 4.5)
    transition = measure_transition(source, response)
    assert transition == pytest.approx(4.4934e-12, rel=1e-4, abs=0)
    assert transition < 4.5e-12


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_the_source_runs_early_on_sparse_samples(direction):
    # each interval of the time current carries the load's charge, but the pin switches between the time
    # and the voltage current within the edge. On these three-sample vectors at slew 12.5 and Ceff 1.75 the
    # vector's own delay is 6.175 ps (reference 6.25 ps, middle sample 12.425 ps) and its transition
    # 7.775 ps, and the source gives 6.134 and 7.698 ps, 0.7 and 1.0 percent early. A current straight
    # between samples, without the charge parabola, gave 5.800 and 6.669 ps
    source = CeffSource.at(current_table(SPARSE, direction), 12.5, 1.75, PLAIN, FRACTIONS)
    response = drive(source, [[0.0]], [[1.75e-15]])
    assert measure_delay(source, response) == pytest.approx(6.134e-12, rel=1e-3, abs=0)
    assert measure_transition(source, response) == pytest.approx(7.698e-12, rel=1e-3, abs=0)


# the textbook drivers

SLEWS = (5.0, 20.0, 80.0)
LOADS = (2.0, 8.0, 32.0, 64.0)
TRANSITION = Table(SLEWS, LOADS, ((6.0, 14.0, 45.0, 88.0), (9.0, 18.0, 50.0, 95.0), (20.0, 31.0, 66.0, 115.0)))
DELAY = Table(SLEWS, LOADS, ((4.0, 9.0, 27.0, 51.0), (10.0, 15.0, 34.0, 59.0), (30.0, 36.0, 57.0, 84.0)))


def at_ceff(slew, load):
    return Ceff(load * 1e-15, DELAY.lookup(slew, load) * 1e-12, TRANSITION.lookup(slew, load) * 1e-12, 1,
                (load * 1e-15,))


def lumped_figures(resistance, ramp, start, capacitance, edge, derate):
    constant = resistance * capacitance
    delay = lumped_time(edge.delay_level, start, ramp, constant)
    between = lumped_time(edge.upper_level, start, ramp, constant) - lumped_time(edge.lower_level, start, ramp,
                                                                                  constant)
    return delay, between / derate


# 10 and 90 percent thresholds as the written libraries use, with a derate of 0.5
TENTHS = Conventions(1e-12, 1e-15, 1e-3, 0.0, 0.7, 50.0, 50.0, 10.0, 90.0, 10.0, 90.0, 0.5)


def transition_slope(slew, load):
    """The table's transition slope in Ceff's load interval, in s/F."""
    column = max(position for position, value in enumerate(LOADS[:-1]) if value <= load)
    return ((TRANSITION.lookup(slew, LOADS[column + 1]) - TRANSITION.lookup(slew, LOADS[column]))
            / (LOADS[column + 1] - LOADS[column]) * 1e-12 / 1e-15)


def model_slope(resistance, ramp, start, capacitance, edge, derate):
    step = 0.01 * capacitance
    return (lumped_figures(resistance, ramp, start, capacitance + step, edge, derate)[1]
            - lumped_figures(resistance, ramp, start, capacitance - step, edge, derate)[1]) / (2 * step)


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("slew, load", [(12.0, 14.0), (50.0, 45.0)])
def test_thevenin_gives_back_the_table_into_a_lumped_ceff(direction, slew, load):
    edge = TENTHS.edge(direction)
    ceff = at_ceff(slew, load)
    resistance, ramp, start = textbook.thevenin(ceff, TRANSITION, slew, TENTHS, edge)
    assert resistance > 0 and ramp > 0
    delay, transition = lumped_figures(resistance, ramp, start, ceff.capacitance_f, edge, 0.5)
    assert delay == pytest.approx(ceff.delay_s, rel=1e-6, abs=0)
    assert transition == pytest.approx(ceff.transition_s, rel=1e-6, abs=0)
    # the model's transition grows with load as the table's does in Ceff's interval
    assert model_slope(resistance, ramp, start, ceff.capacitance_f, edge, 0.5) == pytest.approx(
        transition_slope(slew, load), rel=1e-3, abs=0)


def test_thevenin_with_other_thresholds_meets_the_table_slope():
    # at 20 and 80 percent a step behind R into C takes R C ln 4, not ln 9. The table's slope of 1.311 ps/fF
    # here needs a resistance below the step's T / (C ln 4), which a limit taken as ln 9 would have cut to
    # T / (C ln 9) with a model slope of 0.569 ps/fF
    edge = UNITS.edge("rise")
    ceff = at_ceff(12.0, 14.0)
    resistance, ramp, start = textbook.thevenin(ceff, TRANSITION, 12.0, UNITS, edge)
    wanted = ceff.transition_s * 0.5
    assert wanted / (math.log(9) * ceff.capacitance_f) < resistance < wanted / (math.log(4) * ceff.capacitance_f)
    assert ramp > 0
    assert lumped_figures(resistance, ramp, start, ceff.capacitance_f, edge, 0.5) == pytest.approx(
        (ceff.delay_s, ceff.transition_s), rel=1e-6, abs=0)
    assert transition_slope(12.0, 14.0) == pytest.approx(1311.1, rel=1e-4, abs=0)
    assert model_slope(resistance, ramp, start, ceff.capacitance_f, edge, 0.5) == pytest.approx(1311.1, rel=1e-3,
                                                                                                abs=0)


def test_thevenin_where_the_table_grows_faster_than_a_step_stops_at_the_step():
    # a step behind R into C takes R C ln 9 between 10 and 90 percent, so a transition growing faster than
    # that per farad leaves no ramp
    steep = Table(SLEWS, LOADS, ((6.0, 14.0, 200.0, 420.0), (9.0, 18.0, 210.0, 430.0), (20.0, 31.0, 230.0, 460.0)))
    ceff = Ceff(10e-15, 12e-12, steep.lookup(12.0, 10.0) * 1e-12, 1, (10e-15,))
    resistance, ramp, start = textbook.thevenin(ceff, steep, 12.0, TENTHS, TENTHS.edge("rise"))
    assert ramp == 0.0
    assert resistance == pytest.approx(ceff.transition_s * 0.5 / (math.log(9) * 10e-15), rel=1e-12, abs=0)
    assert start == pytest.approx(12e-12 - resistance * 10e-15 * math.log(2), rel=1e-9, abs=0)


@pytest.mark.parametrize("load", [1.99, 64.01])
def test_thevenin_refuses_ceff_outside_the_load_index(load):
    ceff = Ceff(load * 1e-15, 10e-12, 10e-12, 1, (load * 1e-15,))
    with pytest.raises(IrlpiError, match=rf"Ceff {load:g} lies outside the load index \(2 to 64\)"):
        textbook.thevenin(ceff, TRANSITION, 12.0, UNITS, UNITS.edge("rise"))


@pytest.mark.parametrize("load", [2.0, 64.0])
def test_thevenin_takes_ceff_on_the_ends_of_the_load_index(load):
    edge = UNITS.edge("rise")
    ceff = at_ceff(12.0, load)
    resistance, ramp, start = textbook.thevenin(ceff, TRANSITION, 12.0, UNITS, edge)
    assert lumped_figures(resistance, ramp, start, ceff.capacitance_f, edge, 0.5)[1] == pytest.approx(
        ceff.transition_s, rel=1e-6, abs=0)


def test_thevenin_refuses_a_transition_that_falls_with_load():
    falling = Table(SLEWS, LOADS, ((6.0, 14.0, 13.0, 88.0), (9.0, 18.0, 17.0, 95.0), (20.0, 31.0, 30.0, 115.0)))
    ceff = Ceff(10e-15, 10e-12, falling.lookup(12.0, 10.0) * 1e-12, 1, (10e-15,))
    with pytest.raises(IrlpiError, match="transition falls with load at Ceff"):
        textbook.thevenin(ceff, falling, 12.0, UNITS, UNITS.edge("rise"))


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_ceff_ramp_into_a_single_rc(direction):
    # the ramp crosses the delay threshold at the table's delay after the reference, and the far node is the
    # closed form of that ramp behind 1 kohm into 20 fF
    edge = UNITS.edge(direction)
    ceff = at_ceff(12.0, 14.0)
    conductance, capacitance = rc(1000.0, 20e-15)
    network = Network("rc", ("pin", "far"), conductance, capacitance, 1, 1000.0)
    reference = 3e-12
    grid, pin, far = textbook.ceff_ramp(ceff, edge, UNITS, network, reference)

    ramp = ceff.transition_s * 0.5 / 0.6
    start = reference + ceff.delay_s - 0.5 * ramp
    assert grid[0] == pytest.approx(start, rel=1e-12, abs=0)
    pin_delay, pin_transition = edge_figures(edge, reference, grid, pin)
    assert pin_delay == pytest.approx(ceff.delay_s, rel=1e-9, abs=0)
    assert pin_transition == pytest.approx(ceff.transition_s, rel=1e-9, abs=0)

    delay, transition = edge_figures(edge, reference, grid, far[:, 0])
    expected = lumped_figures(1000.0, ramp, start, 20e-15, edge, 0.5)
    assert delay == pytest.approx(expected[0] - reference, rel=2e-6, abs=0)
    assert transition == pytest.approx(expected[1], rel=2e-6, abs=0)
