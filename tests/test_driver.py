import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from irlpi.errors import IrlpiError
from irlpi.liberty.current import CurrentTable, CurrentVector
from irlpi.liberty.reader import read_library
from irlpi.reduce.driver import (Conventions, Driver, Edge, crossing, drive, interpolate_vector, measure_delay,
                                 measure_transition, read_conventions, read_driver)

CASES = Path(__file__).parent / "cases" / "currents" / "tt"
SAMPLE = CASES / "INVx1_ASAP7_75t_R.lib"
CELL = "INVx1_ASAP7_75t_R"
# the swing fractions irlpi sampled at when the sample library was written
SAMPLE_FRACTIONS = (0.002, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.55,
                    0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.94, 0.97, 0.98, 0.99, 0.995)
LIBRARY_UNITS = Conventions(1e-12, 1e-15, 1e-3, 0.0, 1.0, 50.0, 50.0, 10.0, 90.0, 10.0, 90.0, 1.0)

# synthetic table with sample times from each vector's reference time (ps) and currents (mA)
REFERENCES = {10.0: 5.0, 20.0: 10.0, 40.0: 20.0}
SAMPLES = {
    (10.0, 1.0): ((1, 2, 3), (0.1, 0.2, 0.1)),
    (10.0, 2.0): ((2, 4, 6), (0.2, 0.3, 0.2)),
    (10.0, 4.0): ((4, 8, 12), (0.3, 0.4, 0.3)),
    (20.0, 1.0): ((2, 3, 5), (0.05, 0.15, 0.1)),
    (20.0, 2.0): ((3, 5, 8), (0.1, 0.25, 0.2)),
    (20.0, 4.0): ((5, 9, 14), (0.2, 0.35, 0.25)),
    (40.0, 1.0): ((4, 6, 9), (0.02, 0.1, 0.05)),
    (40.0, 2.0): ((5, 8, 12), (0.06, 0.2, 0.1)),
    (40.0, 4.0): ((8, 13, 20), (0.1, 0.3, 0.2)),
}


def synthetic_table(samples=SAMPLES):
    vectors = {}
    for (slew, load), (offsets, currents) in samples.items():
        reference = REFERENCES[slew]
        vectors[(slew, load)] = CurrentVector(slew, load, reference, tuple(reference + offset for offset in offsets),
                                              currents)
    return CurrentTable("rise", (10.0, 20.0, 40.0), (1.0, 2.0, 4.0), vectors)


def assert_vector(vector, reference, times, currents):
    assert vector.reference_time == pytest.approx(reference, rel=1e-12, abs=0)
    assert vector.times == pytest.approx(times, rel=1e-12, abs=0)
    assert vector.currents == pytest.approx(currents, rel=1e-12, abs=0)


class Piecewise:
    """A current (amperes) straight between corners and independent of the pin voltage."""

    def __init__(self, times, currents, swing, direction="rise", derate=1.0):
        self.corners = (np.array(times, dtype=float), np.array(currents, dtype=float))
        self.edge = Edge(direction, 0.0 if direction == "rise" else swing, swing, 0.5, 0.1, 0.9, derate)
        self.start_time = float(times[0])
        self.time_scale = float(times[-1] - times[0])
        self.breakpoints = tuple(times[1:-1])
        self.stop_level = 0.9
        self.reference_time = 0.0

    def solve(self, time, offset, gain, left=False):
        current = float(np.interp(time, *self.corners))
        return offset + gain * current, current, 0


def progress(source, response, column=0):
    return source.edge.sign * (response.voltages[:, column] - source.edge.start_rail)


# interpolation

def test_grid_points_give_the_vectors_themselves():
    table = synthetic_table()
    assert interpolate_vector(table, 20.0, 2.0) is table.vector(20.0, 2.0)
    assert interpolate_vector(table, 40.0, 4.0) is table.vector(40.0, 4.0)
    assert interpolate_vector(table, 10.0, 1.0) is table.vector(10.0, 1.0)


def test_off_the_grid_in_both_axes():
    # slew share 0.2, load share 0.5: weights 0.4 (10, 1), 0.4 (10, 2), 0.1 (20, 1), 0.1 (20, 2)
    # reference 0.8 * 5 + 0.2 * 10 = 6
    # offsets 0.4 (1, 2, 3) + 0.4 (2, 4, 6) + 0.1 (2, 3, 5) + 0.1 (3, 5, 8) = (1.7, 3.2, 4.9)
    # currents 0.4 (0.1, 0.2, 0.1) + 0.4 (0.2, 0.3, 0.2) + 0.1 (0.05, 0.15, 0.1) + 0.1 (0.1, 0.25, 0.2)
    vector = interpolate_vector(synthetic_table(), 12.0, 1.5)
    assert (vector.slew, vector.load) == (12.0, 1.5)
    assert_vector(vector, 6.0, (7.7, 9.2, 10.9), (0.135, 0.24, 0.15))


def test_last_interval_of_both_axes():
    # slew share 0.75, load share 0.5: weights 0.125 (20, 2), 0.125 (20, 4), 0.375 (40, 2), 0.375 (40, 4)
    # reference 0.25 * 10 + 0.75 * 20 = 17.5
    # offsets 0.125 (3, 5, 8) + 0.125 (5, 9, 14) + 0.375 (5, 8, 12) + 0.375 (8, 13, 20) = (5.875, 9.625, 14.75)
    # currents 0.125 (0.1, 0.25, 0.2) + 0.125 (0.2, 0.35, 0.25) + 0.375 (0.06, 0.2, 0.1) + 0.375 (0.1, 0.3, 0.2)
    vector = interpolate_vector(synthetic_table(), 35.0, 3.0)
    assert_vector(vector, 17.5, (23.375, 27.125, 32.25), (0.0975, 0.2625, 0.16875))


def test_last_slew_of_the_grid_with_a_load_between():
    # slew share 1 in the last interval: 0.5 (40, 2) + 0.5 (40, 4)
    vector = interpolate_vector(synthetic_table(), 40.0, 3.0)
    assert_vector(vector, 20.0, (26.5, 30.5, 36.0), (0.08, 0.25, 0.15))


@pytest.mark.parametrize("slew, load, axis", [(41.0, 2.0, "input slew 41"), (9.0, 2.0, "input slew 9"),
                                              (20.0, 4.5, "load 4.5"), (20.0, 0.9, "load 0.9")])
def test_a_point_outside_the_grid_names_its_axis(slew, load, axis):
    with pytest.raises(IrlpiError, match=f"{axis} lies outside the grid"):
        interpolate_vector(synthetic_table(), slew, load)


def test_vectors_of_unequal_sample_counts_are_refused():
    samples = dict(SAMPLES)
    samples[(20.0, 2.0)] = ((3, 4, 5, 8), (0.1, 0.2, 0.25, 0.2))
    table = synthetic_table(samples)
    with pytest.raises(IrlpiError, match=r"hold \[3, 4\] samples"):
        interpolate_vector(table, 15.0, 1.5)
    with pytest.raises(IrlpiError, match="holds 4 samples for 3 swing fractions"):
        Driver.from_table(table, 20.0, LIBRARY_UNITS, (0.1, 0.5, 0.9))


def test_a_driver_refuses_vectors_of_another_fraction_count():
    with pytest.raises(IrlpiError, match="holds 3 samples for 4 swing fractions"):
        Driver.from_table(synthetic_table(), 20.0, LIBRARY_UNITS, (0.1, 0.4, 0.6, 0.9))


# the current outside the family

def two_loads(direction="rise"):
    """Loads of 1 and 2 fF with samples at 0.1, 0.5 and 0.9 of a 1 V swing."""
    first = CurrentVector(10.0, 1.0, 0.5, (1.0, 4.0, 7.0), (0.1, 0.2, 0.12))
    second = CurrentVector(10.0, 2.0, 0.5, (4.0, 8.0, 14.0), (0.15, 0.3, 0.1))
    if direction == "fall":
        first, second = (CurrentVector(vector.slew, vector.load, vector.reference_time, vector.times,
                                       tuple(-current for current in vector.currents)) for vector in (first, second))
    return Driver([first, second], LIBRARY_UNITS.edge(direction), LIBRARY_UNITS, (0.1, 0.5, 0.9))


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_current_inside_behind_and_ahead_of_the_family(direction):
    driver = two_loads(direction)
    sign = 1.0 if direction == "rise" else -1.0

    def current(time_ps, progress):
        voltage = progress if direction == "rise" else 1.0 - progress
        return sign * driver.current(time_ps * 1e-12, voltage) / 1e-3

    # at half the swing the loads arrive at 4 and 8 ps with 0.2 and 0.3 mA
    assert current(6.0, 0.5) == pytest.approx(0.25, rel=1e-6, abs=0)
    assert current(10.0, 0.5) == pytest.approx(0.3, rel=1e-6, abs=0)
    # ahead: straight back in time from the two loads, 0.2 - 2 ps * 0.025 mA/ps, never below zero
    assert current(2.0, 0.5) == pytest.approx(0.15, rel=1e-6, abs=0)
    assert current(-10.0, 0.5) == 0.0
    # at 0.9 the heavier load has less current, so ahead the lightest load's current is held
    assert current(4.0, 0.9) == pytest.approx(0.12, rel=1e-6, abs=0)


def test_current_below_the_first_sample_and_past_the_last():
    driver = two_loads()
    # below 0.1 V: from 1 - 1 fF * 0.1 V / 0.1 mA = 0 ps, 0.1 fC by 1 ps, 0.2 fC by 4 ps, then 0.15 mA
    assert driver.start_time == pytest.approx(0.0, abs=1e-24)
    assert driver.current(0.5e-12, 0.05) / 1e-3 == pytest.approx(0.1, rel=1e-6, abs=0)
    assert driver.current(1.25e-12, 0.05) / 1e-3 == pytest.approx(0.1 / 3, rel=1e-6, abs=0)
    assert driver.current(5e-12, 0.0) / 1e-3 == pytest.approx(0.15, rel=1e-6, abs=0)
    assert driver.current(-1e-12, 0.05) == 0.0
    # just before a step of it the current is the earlier one
    assert driver.current_at(1e-12, 0.05, left=True)[0] / 1e-3 == pytest.approx(0.1, rel=1e-6, abs=0)
    assert driver.current_at(1e-12, 0.05)[0] / 1e-3 == pytest.approx(0.1 / 3, rel=1e-6, abs=0)
    # settling with half of the last 0.1 V left gives half of the last current, and the heavier load arrives last
    assert driver.current(1e-9, 0.95) / 1e-3 == pytest.approx(0.05, rel=1e-6, abs=0)
    # past the rail the lightest load's settling conductance (0.12 mA per 0.1 V) pulls back
    assert driver.current(1e-9, 1.1) / 1e-3 == pytest.approx(-0.12, rel=1e-6, abs=0)


def test_a_lumped_grid_load_follows_its_own_samples():
    driver = two_loads()
    for load, vector_times in ((1e-15, (1.0, 4.0, 7.0)), (2e-15, (4.0, 8.0, 14.0))):
        response = drive(driver, [[0.0]], [[load]])
        reached = [crossing(response.times, progress(driver, response), level) / 1e-12 for level in (0.1, 0.5, 0.9)]
        assert reached == pytest.approx(vector_times, abs=0.01)


def test_a_lumped_load_whose_samples_cannot_carry_its_charge_arrives_late():
    # a listed miss (signoff/pending driver:lumped_load:samples_short_of_charge). From 0.1 to 0.5 V in 2 ps,
    # 2 fF needs 0.4 mA on average against samples of 0.15 and 0.3 mA, and the parabola between samples is
    # held so that the current stays positive, so the load should pass 0.5 V at 6 ps and 0.9 V at 10 ps
    first = CurrentVector(10.0, 1.0, 0.5, (1.0, 3.0, 5.0), (0.1, 0.2, 0.1))
    second = CurrentVector(10.0, 2.0, 0.5, (4.0, 6.0, 10.0), (0.15, 0.3, 0.05))
    driver = Driver([first, second], LIBRARY_UNITS.edge("rise"), LIBRARY_UNITS, (0.1, 0.5, 0.9))
    response = drive(driver, [[0.0]], [[2e-15]])
    reached = [crossing(response.times, progress(driver, response), level) / 1e-12 for level in (0.1, 0.5, 0.9)]
    assert reached == pytest.approx((4.0, 6.667, 14.667), abs=0.01)


# time stepping against hand calculations

@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_constant_current_into_a_capacitor_is_a_straight_ramp(direction):
    current, capacitance, swing = 50e-6, 10e-15, 0.7
    source = Piecewise((0.0, 1e-9), (current, current), swing, direction)
    response = drive(source, [[0.0]], [[capacitance]])
    ramp = current * response.times / capacitance
    assert np.max(np.abs(progress(source, response) - ramp)) < 1e-12 * swing
    assert progress(source, response)[-1] >= 0.9 * swing
    # 50 percent at 0.35 V * 10 fF / 50 uA, and 10 to 90 percent in 0.56 V * 10 fF / 50 uA
    assert measure_delay(source, response) == pytest.approx(70e-12, rel=1e-9, abs=0)
    assert measure_transition(source, response) == pytest.approx(112e-12, rel=1e-9, abs=0)


def test_transition_is_divided_by_the_slew_derate():
    source = Piecewise((0.0, 1e-9), (50e-6, 50e-6), 0.7, derate=0.5)
    response = drive(source, [[0.0]], [[10e-15]])
    assert measure_transition(source, response) == pytest.approx(224e-12, rel=1e-9, abs=0)


def test_constant_current_into_a_resistor_and_capacitor_is_an_exponential():
    current, resistance, capacitance = 70e-6, 10e3, 10e-15
    swing = current * resistance
    source = Piecewise((0.0, 1e-9), (current, current), swing)
    response = drive(source, [[1 / resistance]], [[capacitance]])
    exact = swing * (1 - np.exp(-response.times / (resistance * capacitance)))
    assert np.max(np.abs(progress(source, response) - exact)) < 2e-5 * swing
    # 50 percent at RC ln 2 = 69.3147 ps
    assert measure_delay(source, response) == pytest.approx(resistance * capacitance * math.log(2), abs=0.01e-12)


def test_a_pin_held_below_the_stop_level_fails_by_count():
    source = Piecewise((0.0, 1e-9), (35e-6, 35e-6), 0.7)
    with pytest.raises(IrlpiError, match=r"after 500 steps the network has not passed 90.0% of the swing \(node 0 50"):
        drive(source, [[1 / 10e3]], [[10e-15]], max_steps=500)


def test_the_pin_is_returned_first():
    source = Piecewise((0.0, 1e-9), (50e-6, 50e-6), 0.7)
    conductance = np.array([[1e-3, -1e-3], [-1e-3, 1e-3]])
    response = drive(source, conductance, np.diag([5e-15, 5e-15]), nodes=(1,))
    assert response.nodes == (0, 1)
    assert response.voltages.shape == (len(response.times), 2)


@pytest.mark.parametrize("conductance, capacitance, message", [
    ([[1e-3, -1e-3], [0.0, 1e-3]], np.diag([1e-15, 1e-15]), "conductance matrix is not symmetric"),
    ([[1e-3, -1e-3], [-1e-3, 1e-3]], np.diag([1e-15, 0.0]), "node 1 has no capacitance"),
    ([[-1e-3]], [[1e-15]], "conductance matrix is not passive"),
    ([[0.0, 0.0]], [[1e-15, 0.0]], "must be square matrices of one size"),
])
def test_networks_that_cannot_be_driven_are_refused(conductance, capacitance, message):
    source = Piecewise((0.0, 1e-9), (50e-6, 50e-6), 0.7)
    with pytest.raises(IrlpiError, match=message):
        drive(source, conductance, capacitance)


def test_a_node_outside_the_network_is_refused():
    source = Piecewise((0.0, 1e-9), (50e-6, 50e-6), 0.7)
    with pytest.raises(IrlpiError, match="node 3 is not a node of the 1-node network"):
        drive(source, [[0.0]], [[1e-15]], nodes=(3,))


# time stepping against ngspice

NETWORK_DECK = """* irlpi driver test: a piecewise-linear current into a coupled rc network
i1 0 n0 pwl(0 0 10p 80u 30p 60u 60p 0)
c0 n0 0 2f
r01 n0 n1 500
c1 n1 0 5f
r12 n1 n2 1k
c2 n2 0 10f
r23 n2 n3 2k
c3 n3 0 20f
c13 n1 n3 3f
.option reltol=1e-7 abstol=1e-16 vntol=1e-10
.tran 0.005p 600p 0 0.005p
{measures}
.end
"""
# 2.7 fC in all, shared by 37 fF to ground at the end
NETWORK_SWING = 2.7e-15 / 37e-15
NETWORK_TIMES = (15e-12, 35e-12, 60e-12, 85e-12)
NETWORK_LEVELS = (0.1, 0.5, 0.9)
MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


def network_matrices():
    conductance = np.zeros((4, 4))
    for (first, second), resistance in {(0, 1): 500.0, (1, 2): 1e3, (2, 3): 2e3}.items():
        conductance[np.ix_([first, second], [first, second])] += np.array([[1, -1], [-1, 1]]) / resistance
    capacitance = np.diag([2e-15, 5e-15, 10e-15, 20e-15])
    capacitance[np.ix_([1, 3], [1, 3])] += np.array([[1, -1], [-1, 1]]) * 3e-15
    return conductance, capacitance


def run_network_deck(folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    measures = []
    for node in range(4):
        for level in NETWORK_LEVELS:
            measures.append(f".meas tran t{node}_{int(level * 100)} when "
                            f"v(n{node})={level * NETWORK_SWING:.12g} rise=1")
        for number, time in enumerate(NETWORK_TIMES):
            measures.append(f".meas tran v{node}_{number} find v(n{node}) at={time:.12g}")
    deck = folder / "network.sp"
    deck.write_text(NETWORK_DECK.format(measures="\n".join(measures)))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {name: float(value) for name, value in MEASURE.findall(done.stdout) if name[0] in "tv"}
    assert len(figures) == 4 * (len(NETWORK_LEVELS) + len(NETWORK_TIMES)), done.stdout + done.stderr
    return figures


def test_coupled_network_matches_ngspice(tmp_path):
    spice = run_network_deck(tmp_path)
    source = Piecewise((0.0, 10e-12, 30e-12, 60e-12, 1e-9), (0.0, 80e-6, 60e-6, 0.0, 0.0), NETWORK_SWING)
    source.time_scale = 60e-12
    conductance, capacitance = network_matrices()
    response = drive(source, conductance, capacitance, nodes=(0, 1, 2, 3))
    for node in range(4):
        values = progress(source, response, node)
        for level in NETWORK_LEVELS:
            # crossing times within 2 fs, where 0.3 fs was seen
            ours = crossing(response.times, values, level * NETWORK_SWING)
            assert ours == pytest.approx(spice[f"t{node}_{int(level * 100)}"], abs=2e-15), (node, level)
        for number, time in enumerate(NETWORK_TIMES):
            # voltages within 20 ppm of the swing, where 1.4 ppm was seen
            ours = np.interp(time, response.times, values)
            assert ours == pytest.approx(spice[f"v{node}_{number}"], abs=2e-5 * NETWORK_SWING), (node, time)


# the written INVx1 library

@pytest.fixture(scope="module")
def sample():
    library = read_library(SAMPLE)
    return library, read_conventions(library)


def test_sample_is_a_written_library():
    assert SAMPLE.read_text().startswith("/*\n  generated by irlpi")


def test_conventions_of_the_sample(sample):
    _, conventions = sample
    assert (conventions.time_unit, conventions.capacitance_unit, conventions.current_unit) == (1e-12, 1e-15, 1e-3)
    assert (conventions.low_rail, conventions.high_rail, conventions.slew_derate) == (0.0, 0.7, 1.0)
    rise, fall = conventions.edge("rise"), conventions.edge("fall")
    assert (rise.start_rail, rise.delay_level, rise.lower_level, rise.upper_level) == (0.0, 0.5, 0.1, 0.9)
    levels = (fall.start_rail, fall.delay_level, fall.lower_level, fall.upper_level)
    assert levels == pytest.approx((0.7, 0.5, 0.1, 0.9), rel=1e-6, abs=0)


def test_fall_levels_count_from_the_upper_rail():
    conventions = Conventions(1e-12, 1e-15, 1e-3, 0.0, 0.7, 50.0, 40.0, 10.0, 90.0, 20.0, 80.0, 1.0)
    fall = conventions.edge("fall")
    assert (fall.delay_level, fall.lower_level, fall.upper_level) == pytest.approx((0.6, 0.2, 0.8), rel=1e-6, abs=0)


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("slew", [5.0, 80.0, 5120.0])
@pytest.mark.parametrize("load", [0.72, 11.52, 368.64])
def test_lumped_playback_on_the_grid_reproduces_the_sample(sample, direction, slew, load):
    library, conventions = sample
    table = library.output_current(CELL, "Y", "A", "combinational", direction)
    driver = Driver.from_table(table, slew, conventions, SAMPLE_FRACTIONS)
    response = drive(driver, [[0.0]], [[load * 1e-15]])

    # delay and transition within 0.2 percent of the cell's own tables
    delay = library.timing_table(CELL, "Y", "A", "combinational", f"cell_{direction}").lookup(slew, load)
    transition = library.timing_table(CELL, "Y", "A", "combinational", f"{direction}_transition").lookup(slew, load)
    assert measure_delay(driver, response) / 1e-12 == pytest.approx(delay, rel=2e-3, abs=0)
    assert measure_transition(driver, response) / 1e-12 == pytest.approx(transition, rel=2e-3, abs=0)

    # every sample up to 90 percent passed within 0.5 percent of the load's own delay
    vector = table.vector(slew, load)
    values = progress(driver, response)
    for fraction, sampled in zip(SAMPLE_FRACTIONS, vector.times):
        if fraction > 0.9:
            break
        reached = crossing(response.times, values, fraction * 0.7) / 1e-12
        assert reached == pytest.approx(sampled, abs=5e-3 * delay), fraction


def test_read_driver_takes_the_fractions_it_is_given():
    driver = read_driver(SAMPLE, CELL, "Y", "A", "combinational", "fall", 7.5, SAMPLE_FRACTIONS)
    assert (driver.slew, driver.edge.direction, len(driver.loads)) == (7.5, "fall", 10)
    # the reference time of a 7.5 ps slew lies midway between those of 5 and 10 ps
    assert driver.reference_time == pytest.approx(0.5 * (3.125 + 6.25) * 1e-12, rel=1e-6, abs=0)
