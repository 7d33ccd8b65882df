import math

import pytest

from irlpi.bus.deck import CLOCK_SLEW, Part
from irlpi.bus.step import aggressor_step, step_from_figures, step_sweep
from irlpi.errors import InputError, SimulationError
from irlpi.kit.liberty_header import read_header
from irlpi.liberty.reader import read_library
from irlpi.project import project_path

INVERTER = "INVx1_ASAP7_75t_R"
# with a real inverter as its load the driver came out 11 percent faster on both edges than the
# tables at the pin capacitance, and a capacitor of that value in its place came within 0.1 ps of
# them: the gate takes less than its whole-swing charge before the 50 percent point. The 15 percent
# was set after that measurement; it still catches a factor of 2
TOLERANCE = 0.15
# rise and fall differ by only 1 ps, so a swap would put the rise 19 percent under cell_rise, close
# to the tolerance; the rise less fall gap is checked as well
GAP_TOLERANCE = 0.4e-12


@pytest.fixture
def inverter(cells, subcircuits, prepared):
    return Part(cells[INVERTER], subcircuits[INVERTER].ports, prepared[INVERTER])


def run(sweep, vdd, delays):
    for index, point in enumerate(sweep.points):
        edge = point.extra["edge"]
        start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        sweep.results[index] = {"tin": 30e-12, "tout": 30e-12 + delays[edge], "vstart": start, "vend": end}
    return sweep


def index_of(sweep, edge):
    return next(index for index, point in enumerate(sweep.points) if point.extra["edge"] == edge)


def table_delay(table, slew, load):
    """Bilinear lookup, carried on along the first two load columns below the first load."""
    first, second = table.index_2[:2]
    if load >= first:
        return table.lookup(slew, load)
    low, high = table.lookup(slew, first), table.lookup(slew, second)
    return low + (load - first) * (high - low) / (second - first)


def test_step_matches_the_written_inverter_tables(corner, engine, inverter):
    path = project_path(f"lib/tt/{INVERTER}.lib")
    header = read_header(path)
    library = read_library(path)
    slew = CLOCK_SLEW / header.time_unit
    # the pin capacitance (0.615 fF) lies below the first load (0.72 fF), so the figure is extrapolated
    load = float(library.pin(INVERTER, "A").attribute("capacitance").value)
    rise_table = library.timing_table(INVERTER, "Y", "A", "combinational", "cell_rise")
    fall_table = library.timing_table(INVERTER, "Y", "A", "combinational", "cell_fall")
    written_rise = table_delay(rise_table, slew, load) * header.time_unit
    written_fall = table_delay(fall_table, slew, load) * header.time_unit

    measured = aggressor_step(corner, engine, inverter)
    report = (f"rise {measured.rise_delay * 1e12:.3f} ps against {written_rise * 1e12:.3f} ps, "
              f"fall {measured.fall_delay * 1e12:.3f} ps against {written_fall * 1e12:.3f} ps")
    assert abs(measured.rise_delay / written_rise - 1) < TOLERANCE, report
    assert abs(measured.fall_delay / written_fall - 1) < TOLERANCE, report
    gap = measured.rise_delay - measured.fall_delay
    assert abs(gap - (written_rise - written_fall)) < GAP_TOLERANCE, report
    assert measured.step == pytest.approx((measured.rise_delay + measured.fall_delay) / 4, rel=1e-6, abs=0)
    assert measured.slew == CLOCK_SLEW


def test_output_rise_is_timed_from_the_input_fall(corner, inverter):
    sweep = step_sweep(corner, inverter)
    block = sweep.points[index_of(sweep, "rise")].block
    assert "alterparam from_a=1" in block and "alterparam to_a=0" in block
    assert "when v(a)=0.35 fall=1" in block and "when v(y)=0.35 rise=1" in block

    for rise, fall in ((12e-12, 8e-12), (8e-12, 12e-12)):
        step = step_from_figures(run(step_sweep(corner, inverter), corner.vdd, {"rise": rise, "fall": fall}),
                                 corner)
        assert (step.rise_delay, step.fall_delay) == pytest.approx((rise, fall), rel=1e-6, abs=0)
        assert step.step == pytest.approx(5e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_missing_figure_or_point_fails(corner, inverter, edge):
    sweep = run(step_sweep(corner, inverter), corner.vdd, {"rise": 10e-12, "fall": 9e-12})
    del sweep.results[index_of(sweep, edge)]["tout"]
    with pytest.raises(SimulationError, match=f"output {edge}: no value for tout"):
        step_from_figures(sweep, corner)
    del sweep.results[index_of(sweep, edge)]
    with pytest.raises(SimulationError, match=f"output {edge}: no result"):
        step_from_figures(sweep, corner)


@pytest.mark.parametrize("delay", [0.0, -1e-12, math.nan])
def test_delay_that_is_not_positive_fails(corner, inverter, delay):
    sweep = run(step_sweep(corner, inverter), corner.vdd, {"rise": 10e-12, "fall": delay})
    with pytest.raises(SimulationError, match="output fall: the output crossed"):
        step_from_figures(sweep, corner)
    step_from_figures(run(step_sweep(corner, inverter), corner.vdd, {"rise": 10e-12, "fall": 1e-15}), corner)


@pytest.mark.parametrize("figure, value, match", [("vstart", 0.001, "measured edge"),
                                                  ("vend", 0.68, "end of the window")])
def test_output_off_its_rail_fails(corner, inverter, figure, value, match):
    sweep = run(step_sweep(corner, inverter), corner.vdd, {"rise": 10e-12, "fall": 9e-12})
    sweep.results[index_of(sweep, "rise")][figure] = value
    with pytest.raises(SimulationError, match=f"output rise: .*{match}"):
        step_from_figures(sweep, corner)


def test_a_cell_that_is_not_an_inverter_is_refused(corner, cells, subcircuits, prepared):
    name = "DFFHQNx1_ASAP7_75t_R"
    flop = Part(cells[name], subcircuits[name].ports, prepared[name])
    with pytest.raises(InputError, match="not an inverter"):
        step_sweep(corner, flop)
