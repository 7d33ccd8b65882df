import math
from pathlib import Path

import pytest

from irlpi.char.constraint import Planner, run_searches, take_states
from irlpi.char.search import FINAL, Search
from irlpi.char.delay import worst
from irlpi.check.constraints import (
    POINTS, Bound, CellCheck, compare, constraint_rows, off_grid, read_bound, summary, widen)
from irlpi.errors import InputError, IrlpiError, SimulationError
from irlpi.liberty.reader import read_library
from irlpi.liberty.table import Table
from conftest import Solver, Trials, finish

BOUND = Bound(5.0, 2.0)
ROOT = Path(__file__).parents[1]
LIBRARY = ROOT / "lib" / "tt" / "DFFHQNx1_ASAP7_75t_R.lib"


def row(error, direct=100.0, unit="ps"):
    return compare(BOUND, "X", "setup_rising", "D", "CLK", "rise_constraint", "", (7.5, 240.0),
                   direct + error, direct, unit, "0")


def test_time_bound_is_five_percent_or_two_ps():
    assert BOUND.limit(100.0, "ps") == pytest.approx(5.0, rel=1e-6, abs=0)
    assert BOUND.limit(-100.0, "ps") == pytest.approx(5.0, rel=1e-6, abs=0)
    assert BOUND.limit(10.0, "ps") == 2.0
    # energy has no floor
    assert BOUND.limit(0.1, "fJ") == pytest.approx(0.005, rel=1e-6, abs=0)


def test_point_just_inside_passes_and_just_past_fails():
    assert row(4.99).passed and row(-4.99).passed
    assert not row(5.01).passed and not row(-5.01).passed
    assert row(1.99, direct=10.0).passed and not row(2.01, direct=10.0).passed
    assert row(0.00499, direct=0.1, unit="fJ").passed
    assert not row(0.00501, direct=0.1, unit="fJ").passed


def test_summary_names_the_worst_point_in_either_order():
    small, large = row(1.0), row(4.0)
    for rows in ([small, large], [large, small]):
        line = summary(rows)[1]
        assert "+4" in line and line.split()[3] == "0"
    assert summary([row(6.0), row(1.0)])[1].split()[3] == "1"


def test_checked_points_lie_between_grid_points():
    table = Table((5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0), (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0),
                  tuple(tuple(float(row + column) for column in range(7)) for row in range(7)))
    for name in POINTS:
        for point in POINTS[name]["constraint"]:
            off_grid(table, point, "x")
    with pytest.raises(IrlpiError, match="not between grid points of index_2"):
        off_grid(table, (7.5, 40.0), "x")
    with pytest.raises(IrlpiError, match="not between grid points of index_1"):
        off_grid(table, (330.0, 7.5), "x")


def test_full_list_holds_quarter_points_in_both_axes_and_the_last_interval():
    slews = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)

    def place(value):
        """Share of the way through its interval in log, and whether the interval is the last."""
        for low, high in zip(slews, slews[1:]):
            if low < value < high:
                return math.log(value / low) / math.log(high / low), high == slews[-1]
        raise AssertionError(f"{value} lies outside the index")

    for axis in (0, 1):
        shares = [place(point[axis]) for point in POINTS["full"]["constraint"]]
        for wanted in (0.25, 0.75):
            assert any(abs(share - wanted) < 0.01 for share, _ in shares)
            assert any(abs(share - wanted) < 0.01 for share, last in shares if last)
    pulses = [place(slew)[0] for slew in POINTS["full"]["pulse"]]
    assert any(abs(share - 0.25) < 0.01 for share in pulses) and any(abs(share - 0.75) < 0.01 for share in pulses)


def test_short_list_reaches_the_first_and_last_interval_of_each_axis():
    for name in POINTS:
        constraint = POINTS[name]["constraint"]
        for axis in (0, 1):
            assert any(5 < point[axis] < 10 for point in constraint)
            assert any(160 < point[axis] < 320 for point in constraint)


def test_bounds_are_read_from_the_locked_file():
    assert read_bound(ROOT / "spec" / "accuracy.toml") == Bound(5.0, 2.0)


@pytest.mark.parametrize("text, message", [
    ("[pi_ceff]\nerror_pct = 5.0\n", r"\[direct\] is missing"),
    ("[direct]\nerror_pct = 5.0\n", "direct.error_ps must be a positive number"),
    ("[direct]\nerror_pct = -5.0\nerror_ps = 2.0\n", "direct.error_pct must be a positive number"),
    ("[direct\nerror_pct = 5.0\n", "not valid TOML"),
])
def test_garbled_bounds_are_refused(tmp_path, text, message):
    path = tmp_path / "accuracy.toml"
    path.write_text(text)
    with pytest.raises(InputError, match=message):
        read_bound(path)
    with pytest.raises(InputError, match="not found"):
        read_bound(tmp_path / "missing.toml")


@pytest.mark.parametrize("value, refused", [
    ("nan", True), ("inf", True), ("-inf", True), ("0.0", True), ("-0.0", True), ("-2.0", True), ("true", True),
    ('"2.0"', True), ("5e-324", False), ("1e308", False)])
@pytest.mark.parametrize("key", ["error_pct", "error_ps"])
def test_bound_must_be_positive_and_finite(tmp_path, key, value, refused):
    values = {"error_pct": "5.0", "error_ps": "2.0"} | {key: value}
    path = tmp_path / "accuracy.toml"
    path.write_text("[direct]\n" + "".join(f"{name} = {text}\n" for name, text in values.items()))
    if not refused:
        assert getattr(read_bound(path), key) == float(value)
        return
    with pytest.raises(InputError, match=f"accuracy.toml: direct.{key} must be a positive number"):
        read_bound(path)


def test_widened_bracket_keeps_its_centre():
    search = widen(Search("setup", "D", "rise", 5e-12, 5e-12, 0, {}, -100e-12, 100e-12))
    assert (search.low, search.high) == pytest.approx((-110e-12, 110e-12), rel=1e-6, abs=0)
    pulse = widen(Search("pulse", "CLK", "rise", 5e-12, 5e-12, 0, {}, 1e-12, 101e-12))
    assert (pulse.low, pulse.high) == pytest.approx((1e-12, 111e-12), rel=1e-6, abs=0)


class Planned:
    """A cell check whose library is a file and whose searches are already done."""

    def __init__(self, cell, library):
        self.cell = cell
        self.library = library
        self.corner = type("Corner", (), {"header": type("Header", (), {"time_unit": 1e-12})})()


def finished(kind, pin, direction, constrained, related, state, boundary):
    search = Search(kind, pin, direction, constrained * 1e-12, related * 1e-12, state, {}, -200e-12, 200e-12)
    finish(search, lambda value: (True, 50e-12) if value >= boundary * 1e-12 else (False, None))
    return search


def test_rows_compare_the_worst_state_with_the_bilinear_value(cells):
    cell = cells["DFFHQNx1_ASAP7_75t_R"]
    check = Planned(cell, read_library(LIBRARY))
    table = check.library.timing_table(cell.name, "D", "CLK", "setup_rising", "rise_constraint")
    expected = table.lookup(7.5, 240.0)
    searches = [finished("setup", "D", "rise", 7.5, 240.0, 0, expected - 3.0),
                finished("setup", "D", "rise", 7.5, 240.0, 1, expected + 1.0)]
    (only,) = constraint_rows(check, searches, BOUND)
    assert only.state == "1" and only.table_value == pytest.approx(expected, rel=1e-6, abs=0)
    assert only.error == pytest.approx(-1.0, abs=FINAL * 1e12) and only.passed
    (again,) = constraint_rows(check, searches[::-1], BOUND)
    assert again.state == "1"


def test_missing_table_fails(cells, tmp_path):
    cell = cells["DFFHQNx1_ASAP7_75t_R"]
    text = LIBRARY.read_text().replace("timing_type : hold_rising", "timing_type : hold_falling")
    path = tmp_path / "cut.lib"
    path.write_text(text)
    check = Planned(cell, read_library(path))
    with pytest.raises(InputError, match="hold_rising"):
        constraint_rows(check, [finished("hold", "D", "fall", 7.5, 240.0, 0, 10.0)], BOUND)


def test_garbled_table_fails(cells, tmp_path):
    cell = cells["DFFHQNx1_ASAP7_75t_R"]
    text = LIBRARY.read_text()
    start = text.index("timing_type : setup_rising")
    # a letter after the first value of the table
    comma = text.index(",", text.index('"', text.index("values", start)))
    garbled = text[:comma] + "x" + text[comma:]
    path = tmp_path / "garbled.lib"
    path.write_text(garbled)
    with pytest.raises(InputError):
        check = Planned(cell, read_library(path))
        constraint_rows(check, [finished("setup", "D", "rise", 7.5, 240.0, 0, 10.0)], BOUND)


def test_unfinished_search_fails(cells):
    cell = cells["DFFHQNx1_ASAP7_75t_R"]
    check = Planned(cell, read_library(LIBRARY))
    search = Search("setup", "D", "rise", 7.5e-12, 240e-12, 0, {}, -200e-12, 200e-12)
    with pytest.raises(IrlpiError, match="has not finished"):
        constraint_rows(check, [search], BOUND)


def test_failed_trial_fails_the_searches():
    search = Search("setup", "D", "rise", 5e-12, 5e-12, 0, {}, -100e-12, 100e-12)
    with pytest.raises(SimulationError, match="Timestep too small"):
        run_searches(Solver([1e-12, 5e-13]), [("X", Trials(), [search])])


def test_wide_points_are_checked_where_the_slew_index_passes_the_kit(cells, corner):
    from irlpi.check.constraints import WIDE_ARC, wide_slews

    flop = CellCheck(corner, cells["DFFHQNx1_ASAP7_75t_R"], (), None, read_library(LIBRARY))
    assert not any(wide_slews(flop, arc) for arc in flop.cell.arcs if arc.related == "CLK")
    for name in ("INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"):
        inverter = CellCheck(corner, cells[name], (), None, read_library(ROOT / "lib" / "tt" / f"{name}.lib"))
        (arc,) = inverter.cell.arcs
        assert wide_slews(inverter, arc)
        for table in inverter.library.output_power(name, arc.pin, arc.related):
            for point in WIDE_ARC:
                off_grid(table, point, name)


def test_leakage_of_a_state_is_read_by_its_when(cells, corner):
    cell = cells["DFFHQNx1_ASAP7_75t_R"]
    check = CellCheck(corner, cell, (), None, read_library(LIBRARY))
    # CLK and D high with the slave at 1: QN low
    assert check.leakage({"CLK": 1, "D": 1}, 1) == pytest.approx(146.654e-12, rel=1e-6, abs=0)
    assert check.leakage({"CLK": 1, "D": 1}, 0) == pytest.approx(162.272e-12, rel=1e-6, abs=0)


@pytest.mark.spice
def test_check_search_repeats_a_written_grid_value(corner, cells, subcircuits, prepared, engine):
    """A second simulation: the check's own bracket, with no guess, lands on the written setup."""
    cell = cells["DFFHQNx1_ASAP7_75t_R"]
    planner = Planner(corner, cell, subcircuits[cell.name].ports, prepared[cell.name])
    searches = [widen(search) for search in planner.constraint_searches([(40e-12, 40e-12)])
                if search.kind == "setup" and search.direction == "rise"]
    take_states(engine, [(planner, searches)])
    run_searches(engine, [(cell.name, planner, searches)])
    _, direct = worst([(search.state, search.result) for search in searches])
    written = read_library(LIBRARY).timing_table(cell.name, "D", "CLK", "setup_rising", "rise_constraint")
    # both are passing ends of brackets FINAL wide
    assert abs(direct - written.lookup(40.0, 40.0) * 1e-12) <= FINAL + 0.001e-12


def test_energy_rows_take_the_worst_arc_state_in_either_order(cells, corner):
    from irlpi.check.constraints import energy_rows
    from irlpi.char.sequence import Window
    from irlpi.spice.runner import Point, Sweep

    cell = cells["DFFHQNx1_ASAP7_75t_R"]
    check = CellCheck(corner, cell, (), None, read_library(LIBRARY))
    rise, _ = check.library.output_power(cell.name, "QN", "CLK")
    expected = rise.lookup(30.0, 4.32)

    def run(number, energy):
        # a rising window of 100 ps whose supply gives energy (fJ) beyond the leakage and the load
        part = Window("rise", "rise", 0.0, 101e-12, True, 0, 1, {"CLK": 0, "D": 0}, 1)
        leakage = check.leakage(part.levels, part.storage)
        supplied = energy * 1e-15 + leakage * 100e-12 + 0.7 * 2e-15
        figures = {"supply0": -supplied / 0.7, "loaded0": 2e-15, "vstart0": 0.0, "vend0": 0.7}
        sweep = Sweep("x", "", [Point("x", "", (), {"windows": [part], "max_step": 1e-12})])
        sweep.results[0] = figures
        return (("arc", "QN", "CLK", "", (30.0, 4.32)), number, sweep)

    for runs in ([run(0, expected - 0.2), run(1, expected + 0.01)],
                 [run(1, expected + 0.01), run(0, expected - 0.2)]):
        (only,) = energy_rows(check, runs, BOUND)
        assert only.state == "1" and only.table == "rise_power"
        assert only.direct == pytest.approx(expected + 0.01, rel=1e-6, abs=0) and only.passed
    (missed,) = energy_rows(check, [run(0, expected * 1.06)], BOUND)
    assert not missed.passed


def test_rows_are_written_with_their_run(tmp_path):
    import csv
    from irlpi.check.constraints import write_rows
    path = write_rows(tmp_path / "check" / "constraints.csv", [row(1.0), row(6.0)], ("check-x", 3, 7))
    written = list(csv.DictReader(open(path)))
    assert [entry["passed"] for entry in written] == ["True", "False"]
    assert {(entry["run"], entry["simulated"], entry["cached"]) for entry in written} == {("check-x", "3", "7")}
    assert written[0]["index_2"] == "240" and written[0]["error"] == "1"


def test_arc_points_off_the_grid_are_refused_before_any_run(cells, corner):
    from irlpi.check.constraints import arc_points

    name = "INVx1_ASAP7_75t_R"
    library = read_library(ROOT / "lib" / "tt" / f"{name}.lib")
    inverter = CellCheck(corner, cells[name], (), None, library)
    (arc,) = inverter.cell.arcs
    assert arc_points(inverter, arc, POINTS["short"]) == POINTS["short"]["arc"] + POINTS["short"]["wide"]

    # a slew index that ends at 1280 ps leaves 3840 ps outside the tables
    class Cut:
        def output_power(self, *arguments):
            return tuple(Table(table.index_1[:15], table.index_2, table.values[:15])
                         for table in library.output_power(name, "Y", "A"))

    assert Cut().output_power()[0].index_1[-1] == 1280.0
    inverter.library = Cut()
    with pytest.raises(IrlpiError, match="3840 is not between grid points of index_1"):
        arc_points(inverter, arc, POINTS["short"])


@pytest.mark.parametrize("cut", ["rise_power", "fall_power"])
def test_wide_points_need_both_power_tables_past_the_kit(cells, corner, tmp_path, cut):
    from irlpi.check.constraints import wide_slews

    name = "INVx1_ASAP7_75t_R"
    library = read_library(ROOT / "lib" / "tt" / f"{name}.lib")
    inverter = CellCheck(corner, cells[name], (), None, library)
    (arc,) = inverter.cell.arcs
    tables = dict(zip(("rise_power", "fall_power"), library.output_power(name, "Y", "A")))
    kit_slews = tables[cut].index_1[:7]
    tables[cut] = Table(kit_slews, tables[cut].index_2, tables[cut].values[:7])

    class Cut:
        def output_power(self, *arguments):
            return tables["rise_power"], tables["fall_power"]

    inverter.library = Cut()
    assert not wide_slews(inverter, arc)
