from pathlib import Path

import pytest

from irlpi.check.constraints import read_bound
from irlpi.errors import IrlpiError
from irlpi.liberty.reader import read_library
from irlpi.reduce import playback
from irlpi.reduce.driver import Driver, read_conventions
from irlpi.reduce.playback import (OFF_GRID_NOTE, Arc, Row, judge, library_arcs, missing_rows, play_library,
                                   play_point, worst)

from liberty_text import without_group

SAMPLE = Path(__file__).parent / "cases" / "currents" / "tt" / "INVx1_ASAP7_75t_R.lib"
CELL = "INVx1_ASAP7_75t_R"
# the swing fractions irlpi sampled at when the sample library was written
SAMPLE_FRACTIONS = (0.002, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.55,
                    0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.94, 0.97, 0.98, 0.99, 0.995)


def row(error, bound, figure="delay", gate=True, arc="A to Y combinational"):
    return Row(CELL, arc, "rise", 5.0, 0.72, figure, 10.0, None if error is None else 10.0 + error, error, bound,
               error is not None and abs(error) <= bound, gate)



# the comparison

def test_bound_is_the_direct_bound_of_the_specification():
    bound = read_bound()
    assert (bound.error_pct, bound.error_ps) == (5.0, 2.0)


@pytest.mark.parametrize("table_value, driver_value, passed", [
    (100.0, 104.99, True), (100.0, 105.01, False), (100.0, 95.01, True), (100.0, 94.99, False),
    (10.0, 11.99, True), (10.0, 12.01, False), (10.0, 8.01, True), (10.0, 7.99, False),
])
def test_a_point_just_inside_the_bound_passes_and_just_past_fails(table_value, driver_value, passed):
    # the bound is the larger of 5 percent of the table value and 2 ps
    error, limit, verdict = judge(read_bound(), table_value, driver_value)
    assert error == pytest.approx(driver_value - table_value, rel=1e-6, abs=0)
    assert limit == pytest.approx(max(0.05 * table_value, 2.0), rel=1e-6, abs=0)
    assert verdict is passed


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_share_of_the_bound_in_either_order(order):
    rows = [row(1.0, 5.0), row(-3.0, 10.0), row(1.5, 2.0), row(4.0, 2.0, gate=False)][::order]
    chosen, = worst(rows)
    assert chosen.error == 1.5


@pytest.mark.parametrize("order", [1, -1])
def test_worst_keeps_figures_and_arcs_apart_and_ranks_a_failed_run_first(order):
    rows = [row(1.0, 5.0), row(0.5, 5.0, figure="transition"), row(0.2, 5.0, figure="transition"),
            row(0.1, 2.0, arc="B to Y combinational"), row(None, 2.0, arc="B to Y combinational")][::order]
    chosen = {(item.arc, item.figure): item.error for item in worst(rows)}
    assert chosen == {("A to Y combinational", "delay"): 1.0, ("A to Y combinational", "transition"): 0.5,
                      ("B to Y combinational", "delay"): None}


def test_a_run_that_fails_gives_failing_rows(monkeypatch):
    library = read_library(SAMPLE)
    conventions = read_conventions(library)
    table = library.output_current(CELL, "Y", "A", "combinational", "rise")
    driver = Driver.from_table(table, 20.0, conventions, SAMPLE_FRACTIONS)

    def stopped(*arguments, **options):
        raise IrlpiError("stopped by the test")

    monkeypatch.setattr(playback, "drive", stopped)
    arc = Arc(CELL, "Y", "A", "combinational", ("rise", "fall"))
    tables = playback.delay_tables(library, arc, "rise")
    rows = play_point(driver, tables, conventions, read_bound(), arc, 2.88, gate=True)
    assert [(item.figure, item.driver_value, item.passed, item.note) for item in rows] == [
        ("delay", None, False, "stopped by the test"), ("transition", None, False, "stopped by the test")]


# arcs of a library

def test_arcs_of_the_sample():
    assert library_arcs(read_library(SAMPLE)) == [Arc(CELL, "Y", "A", "combinational", ("rise", "fall"), ())]


def test_an_edge_without_its_output_current_fails_at_every_grid_point(tmp_path):
    path = tmp_path / "no_fall_current.lib"
    path.write_text(without_group(SAMPLE.read_text(), "output_current_fall ()"))
    library = read_library(path)
    arc, = library_arcs(library)
    assert arc == Arc(CELL, "Y", "A", "combinational", ("rise", "fall"), ("fall",))
    rows = missing_rows(library, read_conventions(library), read_bound(), arc, "fall")
    assert len(rows) == 220
    assert not any(item.passed or item.driver_value is not None for item in rows)
    assert {item.note for item in rows} == {"the library holds no output_current_fall for this arc"}
    # the first row holds the first value of cell_fall
    first = rows[0]
    assert (first.edge, first.figure, first.slew, first.load, first.table_value) == ("fall", "delay", 5.0, 0.72,
                                                                                   pytest.approx(6.02605, rel=1e-6, abs=0))



@pytest.mark.parametrize("declared", [True, False])
def test_an_edge_that_the_banner_leaves_out_gives_one_row_with_its_note(tmp_path, monkeypatch, declared):
    note = "output_current_fall of A to Y left out: 1 of 110 vectors miss the load's charge by more than 1%"
    text = without_group(SAMPLE.read_text(), "output_current_fall ()")
    if declared:
        text = text.replace("*/", f"  {note}\n*/", 1)
    path = tmp_path / "left_out.lib"
    path.write_text(text)
    monkeypatch.setattr(playback, "play_arc", lambda *arguments: [])
    rows = play_library(path)
    if declared:
        only, = rows
        assert (only.edge, only.figure, only.passed, only.gate, only.note) == ("fall", "vectors", True, False, note)
    else:
        assert len(rows) == 220 and not any(item.passed for item in rows)


# playback of the written INVx1 library

@pytest.fixture(scope="module")
def rows():
    return play_library(SAMPLE, fractions=SAMPLE_FRACTIONS)


def test_every_grid_point_of_the_sample_passes(rows):
    gated = [item for item in rows if item.gate]
    # 11 slews, 10 loads, two edges and two figures
    assert len(gated) == 440
    assert all(item.passed for item in gated)
    # on the grid the driver stays within a fiftieth of the bound (0.1 percent of a value)
    assert max(abs(item.error) / item.bound for item in gated) < 0.02


def test_off_grid_points_of_the_sample_are_information(rows):
    off = [item for item in rows if not item.gate]
    assert {(item.slew, item.load) for item in off} == {(7.5, 1.08), (3840.0, 276.48)}
    assert len(off) == 8
    assert all(item.note == OFF_GRID_NOTE and item.driver_value is not None for item in off)
