import numpy as np
import pytest

from irlpi.liberty.table import Table
from irlpi.reduce import textbook
from irlpi.reduce.ceff import effective_capacitance
from irlpi.reduce.driver import Conventions, edge_figures
from irlpi.reduce.moments import Pi
from irlpi.reduce.network import Network

# a fall threshold of 40 percent is a rise threshold of 60 percent seen from the other rail, so every
# reduction step of a fall under the first must equal that of a rise under the second, and differ from 50
FALL_40 = Conventions(1e-12, 1e-15, 1e-3, 0.0, 0.7, 50.0, 40.0, 10.0, 90.0, 10.0, 90.0, 1.0)
RISE_60 = Conventions(1e-12, 1e-15, 1e-3, 0.0, 0.7, 60.0, 50.0, 10.0, 90.0, 10.0, 90.0, 1.0)
HALF = Conventions(1e-12, 1e-15, 1e-3, 0.0, 0.7, 50.0, 50.0, 10.0, 90.0, 10.0, 90.0, 1.0)
SLEWS = (5.0, 20.0, 80.0)
LOADS = (2.0, 8.0, 32.0, 64.0)
TRANSITION = Table(SLEWS, LOADS, ((6.0, 14.0, 45.0, 88.0), (9.0, 18.0, 50.0, 95.0), (20.0, 31.0, 66.0, 115.0)))
DELAY = Table(SLEWS, LOADS, ((4.0, 9.0, 27.0, 51.0), (10.0, 15.0, 34.0, 59.0), (30.0, 36.0, 57.0, 84.0)))
PI = Pi(6e-15, 2000.0, 20e-15)


def test_the_fall_levels_mirror_the_rise():
    fall, rise = FALL_40.edge("fall"), RISE_60.edge("rise")
    assert (fall.delay_level, fall.lower_level, fall.upper_level) == pytest.approx(
        (rise.delay_level, rise.lower_level, rise.upper_level), rel=1e-12, abs=0)
    assert fall.delay_level == pytest.approx(0.6, rel=1e-12, abs=0)


def test_ceff_of_a_fall_takes_its_own_threshold():
    fall = effective_capacitance(PI, DELAY, TRANSITION, 12.0, FALL_40, FALL_40.edge("fall"))
    rise = effective_capacitance(PI, DELAY, TRANSITION, 12.0, RISE_60, RISE_60.edge("rise"))
    half = effective_capacitance(PI, DELAY, TRANSITION, 12.0, HALF, HALF.edge("fall"))
    assert fall.capacitance_f == pytest.approx(rise.capacitance_f, rel=1e-12, abs=0)
    # the charge share grows with the level, so a later threshold sees more of C far
    assert fall.capacitance_f > half.capacitance_f * 1.01


def rc_network(resistance, capacitance):
    conductance = 1 / resistance
    return Network("rc", ("pin", "far"), np.array([[conductance, -conductance], [-conductance, conductance]]),
                   np.diag([1e-18, capacitance]), 1, resistance)


def test_the_ramp_figures_of_a_fall_take_their_own_threshold():
    fall_ceff = effective_capacitance(PI, DELAY, TRANSITION, 12.0, FALL_40, FALL_40.edge("fall"))
    rise_ceff = effective_capacitance(PI, DELAY, TRANSITION, 12.0, RISE_60, RISE_60.edge("rise"))
    network = rc_network(1000.0, 10e-15)
    results = []
    for ceff, conventions, direction in ((fall_ceff, FALL_40, "fall"), (rise_ceff, RISE_60, "rise")):
        edge = conventions.edge(direction)
        grid, _, far = textbook.ceff_ramp(ceff, edge, conventions, network, 0.0)
        results.append(edge_figures(edge, 0.0, grid, far[:, 0]))
    assert results[0] == pytest.approx(results[1], rel=1e-9, abs=0)


def test_the_ramp_behind_a_resistance_of_a_fall_takes_its_own_threshold():
    fall_ceff = effective_capacitance(PI, DELAY, TRANSITION, 12.0, FALL_40, FALL_40.edge("fall"))
    rise_ceff = effective_capacitance(PI, DELAY, TRANSITION, 12.0, RISE_60, RISE_60.edge("rise"))
    fall = textbook.thevenin(fall_ceff, TRANSITION, 12.0, FALL_40, FALL_40.edge("fall"))
    rise = textbook.thevenin(rise_ceff, TRANSITION, 12.0, RISE_60, RISE_60.edge("rise"))
    assert fall == pytest.approx(rise, rel=1e-9, abs=0)
    half_ceff = effective_capacitance(PI, DELAY, TRANSITION, 12.0, HALF, HALF.edge("fall"))
    half = textbook.thevenin(half_ceff, TRANSITION, 12.0, HALF, HALF.edge("fall"))
    # the start is set so that the lumped Ceff reaches the delay threshold at the table delay
    assert abs(fall[2] - half[2]) > 1e-14


def test_figures_of_a_fall_cross_their_own_threshold():
    times = np.array([0.0, 10e-12, 20e-12])
    progress = np.array([0.0, 0.7, 0.7])
    fall = edge_figures(FALL_40.edge("fall"), 0.0, times, progress)
    half = edge_figures(HALF.edge("fall"), 0.0, times, progress)
    # a 40 percent fall threshold lies 60 percent of the way down a 10 ps ramp
    assert fall[0] == pytest.approx(6e-12, rel=1e-12, abs=0)
    assert half[0] == pytest.approx(5e-12, rel=1e-12, abs=0)
    assert fall[1] == pytest.approx(8e-12, rel=1e-12, abs=0)
