import re

import pytest

from irlpi.char.cells import Arc, Condition
from irlpi.char.delay import (
    REFERENCE_SPREAD, SAMPLE_CURRENTS, SAMPLE_TIMES, ArcTables, current_vector, leave_out_misses, same_reference,
    sample_measures)
from irlpi.errors import InputError, SimulationError
from irlpi.liberty.current import SIGN, SWING_FRACTIONS, CurrentTable, CurrentVector
from irlpi.liberty.reader import read_library
from irlpi.liberty.writer import CellModel, PinModel, write_library
from irlpi.spice.runner import Point

from liberty_text import Units

SLEWS = (10.0, 40.0)
LOADS = (1.44, 5.76)
TIMES = tuple(10.0 + 2.0 * number for number in range(len(SWING_FRACTIONS)))


def vector(slew, load, sign, reference=7.5):
    """A vector whose currents tell its grid point apart."""
    currents = tuple(sign * (slew + load + number) * 1e-3 for number in range(len(TIMES)))
    return CurrentVector(slew, load, reference, TIMES, currents)


def table(direction, sign):
    return CurrentTable(direction, SLEWS, LOADS, {(slew, load): vector(slew, load, sign)
                                                  for slew in SLEWS for load in LOADS})


def written(tmp_path, corner, rise=None, fall=None):
    grid = [[1.0, 2.0], [3.0, 4.0]]
    arc = Arc("Y", "A", "combinational", "negative_unate", (Condition({}, None),), (Condition({}, None),))
    tables = ArcTables(arc, SLEWS, LOADS, grid, grid, grid, grid, grid, grid,
                       rise or table("rise", 1.0), fall or table("fall", -1.0))
    pins = [PinModel("A", "input", capacitance=0.5, rise_capacitance=0.5, fall_capacitance=0.5),
            PinModel("Y", "output", function="!A", timing=[tables])]
    path = tmp_path / "case.lib"
    write_library(path, "case", corner.header, CellModel("CASE_INV", 1.0, pins), ["written by a test"])
    return path


def read(path, direction):
    return read_library(path).output_current("CASE_INV", "Y", "A", "combinational", direction)


def test_vectors_read_back_as_written(tmp_path, corner):
    path = written(tmp_path, corner)
    text = path.read_text()
    assert "output_current_template (current) {" in text
    assert text.count("vector (current) {") == 2 * len(SLEWS) * len(LOADS)
    for direction, sign in (("rise", 1.0), ("fall", -1.0)):
        back = read(path, direction)
        assert (back.slews, back.loads) == (SLEWS, LOADS)
        for slew in SLEWS:
            for load in LOADS:
                expected = vector(slew, load, sign)
                assert back.vector(slew, load).times == expected.times
                assert back.vector(slew, load).currents == pytest.approx(expected.currents, rel=1e-9, abs=0)


def test_charge_by_hand():
    # a triangle 2 mA high and 10 ps wide holds 10 fC
    triangle = CurrentVector(5.0, 1.0, 0.0, (0.0, 5.0, 10.0), (0.0, 2.0, 0.0))
    assert triangle.charge() == pytest.approx(10.0, rel=1e-6, abs=0)


def edit(path, pattern, replacement, count=1):
    text = path.read_text()
    changed = re.sub(pattern, replacement, text, count=count, flags=re.S)
    assert changed != text
    path.write_text(changed)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r'index_3 \("10, 12,', 'index_3 ("12, 10,', "not increasing"),
    (r'values \("0\.01144', 'values ("0.01x44', "not a number"),
    (r'values \("0\.01144', 'values ("-0.01144', "wrong sign"),
    (r'index_1 \("10"\)', 'index_1 ("10, 40")', "not one"),
    (r"reference_time : 7.5 ;", "", "no reference_time"),
    (r"vector \(current\) \{.*?\}", "", "no vector at slew 10 and load 1.44"),
])
def test_a_bad_vector_is_refused_with_its_file(tmp_path, corner, pattern, replacement, message):
    path = written(tmp_path, corner)
    edit(path, pattern, replacement)
    with pytest.raises(InputError, match=message) as caught:
        read(path, "rise")
    assert str(path) in str(caught.value)


def test_rise_vectors_under_the_fall_group_are_refused(tmp_path, corner):
    path = written(tmp_path, corner, fall=table("rise", 1.0))
    with pytest.raises(InputError, match="wrong sign"):
        read(path, "fall")


def test_reference_times_of_one_slew_must_agree(tmp_path, corner):
    vectors = {(slew, load): vector(slew, load, 1.0) for slew in SLEWS for load in LOADS}
    vectors[(40.0, 5.76)] = vector(40.0, 5.76, 1.0, reference=7.6)
    with pytest.raises(Exception, match="differ in reference_time"):
        CurrentTable("rise", SLEWS, LOADS, vectors)


def test_times_that_round_together_are_not_written(tmp_path, corner):
    close = CurrentVector(10.0, 1.44, 7.5, (10.0, 10.0000001) + TIMES[2:], vector(10.0, 1.44, 1.0).currents)
    rise = table("rise", 1.0)
    rise.vectors[(10.0, 1.44)] = close
    with pytest.raises(ValueError, match="run together"):
        written(tmp_path, corner, rise=rise)


def sampled(direction, times, currents, start=20e-12):
    figures = {"tin": start + 7.5e-12}
    figures.update({name: start + time * 1e-12 for name, time in zip(SAMPLE_TIMES, times)})
    figures.update({name: current * 1e-3 for name, current in zip(SAMPLE_CURRENTS, currents)})
    point = Point((direction, 0, 10.0, 1.44), "", (), {"start": start})
    return point, figures


def test_sampled_currents_become_a_vector_from_the_ramp_start():
    point, figures = sampled("fall", TIMES, [-1.0] * len(TIMES))
    made = current_vector(point, figures, Units)
    assert made.reference_time == pytest.approx(7.5, rel=1e-6, abs=0)
    assert made.times == pytest.approx(TIMES, rel=1e-6, abs=0)
    assert made.currents == pytest.approx([-1.0] * len(TIMES), rel=1e-6, abs=0)


@pytest.mark.parametrize("times, currents, message", [
    (TIMES[:3] + (TIMES[2],) + TIMES[4:], [1.0] * len(TIMES), "not increasing"),
    (TIMES, [1.0] * (len(TIMES) - 1) + [-1e-6], "wrong sign"),
])
def test_a_bad_sampled_transient_fails(times, currents, message):
    point, figures = sampled("rise", times, currents)
    with pytest.raises(SimulationError, match=message):
        current_vector(point, figures, Units)


def test_reference_spread_between_loads():
    inside = REFERENCE_SPREAD / Units.time_unit * 0.9
    past = REFERENCE_SPREAD / Units.time_unit * 1.1
    for first, second in ((7.5, 7.5 + inside), (7.5 + inside, 7.5)):
        fixed = same_reference({(10.0, 1.44): vector(10.0, 1.44, 1.0, first),
                                (10.0, 5.76): vector(10.0, 5.76, 1.0, second)}, Units)
        assert {item.reference_time for item in fixed.values()} == {first}
    with pytest.raises(SimulationError, match="differ"):
        same_reference({(10.0, 1.44): vector(10.0, 1.44, 1.0, 7.5),
                        (10.0, 5.76): vector(10.0, 5.76, 1.0, 7.5 + past)}, Units)


def test_sample_measures_follow_the_edge():
    rising = sample_measures("QN", 0.7, "rise").splitlines()
    falling = sample_measures("QN", 0.7, "fall").splitlines()
    assert len(rising) == len(falling) == 2 * len(SWING_FRACTIONS)
    assert rising[0] == "meas tran wave_t00 when v(QN)=0.0014 cross=last to=$&tupper"
    assert rising[1] == "meas tran wave_i00 find i(vload) when v(QN)=0.0014 cross=last to=$&tupper"
    assert rising[-1] == "meas tran wave_i29 find i(vload) when v(QN)=0.6965 cross=1 td=$&tlower"
    assert falling[0] == "meas tran wave_t00 when v(QN)=0.6986 cross=last to=$&tlower"
    assert falling[-1] == "meas tran wave_i29 find i(vload) when v(QN)=0.0035 cross=1 td=$&tupper"


def charged(direction, share):
    """A table whose vectors hold the load's charge, but the one at 40 ps and 5.76 fF holds share of it."""
    span = TIMES[-1] - TIMES[0]

    def current(load, part):
        return SIGN[direction] * load * 0.7 * part / span

    vectors = {(slew, load): CurrentVector(slew, load, 7.5, TIMES, (current(load, 1.0),) * len(TIMES))
               for slew in SLEWS for load in LOADS}
    vectors[(40.0, 5.76)] = CurrentVector(40.0, 5.76, 7.5, TIMES, (current(5.76, share),) * len(TIMES))
    return CurrentTable(direction, SLEWS, LOADS, vectors)


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("share, kept", [(1.009, True), (0.991, True), (1.011, False), (0.989, False)])
def test_an_edge_whose_charge_misses_is_left_out(direction, share, kept):
    arc = Arc("Y", "A", "combinational", "negative_unate", (Condition({}, None),), (Condition({}, None),))
    grid = [[1.0, 2.0], [3.0, 4.0]]
    other = "fall" if direction == "rise" else "rise"
    tables = ArcTables(arc, SLEWS, LOADS, grid, grid, grid, grid, grid, grid)
    setattr(tables, f"{direction}_current", charged(direction, share))
    setattr(tables, f"{other}_current", charged(other, 1.0))
    tables = leave_out_misses(tables, Units)
    assert getattr(tables, f"{other}_current") is not None
    assert (getattr(tables, f"{direction}_current") is not None) == kept
    if kept:
        assert tables.left_out == []
    else:
        note, = tables.left_out
        assert note.startswith(f"output_current_{direction} of A to Y left out: 1 of 4 vectors")
        assert f"{share - 1:+.1%} at 40 ps and 5.76 fF" in note


@pytest.mark.parametrize("first, second", [(1.02, 0.97), (0.97, 1.02)])
def test_the_note_names_the_worst_miss_in_either_order(first, second):
    arc = Arc("Y", "A", "combinational", "negative_unate", (Condition({}, None),), (Condition({}, None),))
    grid = [[1.0, 2.0], [3.0, 4.0]]
    rise = charged("rise", first)
    span = TIMES[-1] - TIMES[0]
    rise.vectors[(10.0, 1.44)] = CurrentVector(10.0, 1.44, 7.5, TIMES, (1.44 * 0.7 * second / span,) * len(TIMES))
    tables = leave_out_misses(ArcTables(arc, SLEWS, LOADS, grid, grid, grid, grid, grid, grid, rise,
                                        charged("fall", 1.0)), Units)
    note, = tables.left_out
    assert "2 of 4 vectors" in note and "worst -3.0% at" in note
