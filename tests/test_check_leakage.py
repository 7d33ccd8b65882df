import re
import shutil
from pathlib import Path

import pytest

from irlpi.check.constraints import read_bound
from irlpi.check.leakage import (
    AGREEMENT_PCT, CELL_ROW, Row, cell_rows, check_leakage, judge, worst_rows, written_leakage)
from irlpi.errors import InputError
from irlpi.liberty.reader import read_library

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "leakage"
INVERTER = "INVx1_ASAP7_75t_R"


# judging one figure

def test_figure_inside_the_bound_passes():
    row = judge("C", "A", 104.99, (100.0, 100.0), 5.0)
    assert row.passed and row.error_pct == pytest.approx(4.99, abs=1e-9) and row.spread_pct == 0


@pytest.mark.parametrize("written", [105.01, 94.99])
def test_figure_just_past_the_bound_fails(written):
    row = judge("C", "A", written, (100.0, 100.0), 5.0)
    assert not row.passed and row.reason == ""


@pytest.mark.parametrize("solved", [(99.5, 100.5), (100.5, 99.5)])
def test_solvers_just_inside_the_agreement_pass(solved):
    assert judge("C", "A", 100.0, solved, 5.0).passed


@pytest.mark.parametrize("solved", [(99.49, 100.5), (100.5, 99.49)])
def test_solvers_just_past_the_agreement_fail(solved):
    row = judge("C", "A", 100.0, solved, 5.0)
    assert row.spread_pct > AGREEMENT_PCT and not row.passed and "apart" in row.reason


@pytest.mark.parametrize("written, solved, reason", [(None, (100.0, 100.0), "no leakage_power group"),
                                                     (100.0, (None, 100.0), "no resolved DC point"),
                                                     (100.0, (100.0, None), "no resolved DC point")])
def test_missing_figures_fail(written, solved, reason):
    row = judge("C", "A", written, solved, 5.0)
    assert not row.passed and reason in row.reason


def test_error_is_taken_against_the_mean_of_both_solvers():
    # a hand figure: solutions 190 and 194 pW, written 241.1 pW
    row = judge("C", "A", 241.1, (190.0, 194.0), 5.0)
    assert row.error_pct == pytest.approx((241.1 / 192.0 - 1) * 100, rel=1e-12)
    assert row.spread_pct == pytest.approx(4 / 192 * 100, rel=1e-12)


# worst of each cell

def row(cell, error, passed=True):
    return Row(cell, "A", 1.0, 1.0, 1.0, 0.0, error, 5.0, passed, "")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_row_is_the_larger_error_in_either_order(order):
    rows = [row("C", 1.0), row("C", -3.0), row("D", 2.0)][::order]
    worst = {found.cell: found.error_pct for found in worst_rows(rows)}
    assert worst == {"C": -3.0, "D": 2.0}


@pytest.mark.parametrize("order", [1, -1])
def test_failed_row_is_the_worst_in_either_order(order):
    rows = [row("C", 4.0), row("C", None, passed=False)][::order]
    assert worst_rows(rows)[0].error_pct is None


# rows of a cell

def test_cell_rows_name_missing_and_extra_groups(cells):
    cell = cells[INVERTER]
    written = ({"A": 40.0, "B": 10.0}, 37.5)
    rows = {found.when: found for found in cell_rows(cell, written, [(40.0, 40.0), (35.0, 35.0)], 5.0)}
    assert rows["A"].passed
    assert not rows["!A"].passed and "no leakage_power group" in rows["!A"].reason
    assert not rows["B"].passed and "does not hold" in rows["B"].reason
    assert rows[CELL_ROW].passed and rows[CELL_ROW].klu_pw == 37.5


def test_cell_row_fails_when_a_state_was_not_solved(cells):
    cell = cells[INVERTER]
    rows = cell_rows(cell, ({"A": 40.0, "!A": 35.0}, 37.5), [(40.0, 40.0), (None, 35.0)], 5.0)
    assert not rows[-1].passed and rows[-1].when == CELL_ROW


@pytest.mark.parametrize("old, new, message", [
    ("cell_leakage_power : {mean} ;", "cell_leakage_power : abc ;", "holds 'abc'"),
    ("cell_leakage_power : {mean} ;", "", "has no cell_leakage_power"),
    ('when : "A" ;', 'when : "!A" ;', '2 leakage_power groups when "!A"'),
    ('when : "A" ;', "", "has no when")])
def test_garbled_written_leakage_is_refused(tmp_path, old, new, message):
    library = read_library(ROOT / "lib" / "tt" / f"{INVERTER}.lib")
    old = old.format(mean=f"{library.cell_leakage(INVERTER):g}")
    text = (ROOT / "lib" / "tt" / f"{INVERTER}.lib").read_text()
    assert text.count(old) == 1
    path = tmp_path / f"{INVERTER}.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(InputError, match=re.escape(message)):
        written_leakage(read_library(path, whole=True), INVERTER)


def test_written_leakage_of_the_committed_inverter():
    values, mean = written_leakage(read_library(ROOT / "lib" / "tt" / f"{INVERTER}.lib"), INVERTER)
    assert sorted(values) == ["!A", "A"]
    assert mean == pytest.approx(sum(values.values()) / 2, rel=1e-5)


# against ngspice

def copy_library(folder, name, scale=1.0):
    """The committed library, with the value of its "!A" state multiplied by scale."""
    text = (ROOT / "lib" / "tt" / f"{name}.lib").read_text()
    match = re.search(r'when : "!A" ;\s*value : ([-0-9.e+]+) ;', text)
    value = float(match.group(1)) * scale
    target = folder / "lib" / "tt" / f"{name}.lib"
    target.parent.mkdir(parents=True)
    target.write_text(text[:match.start(1)] + f"{value:g}" + text[match.end(1):])
    return folder / "lib"


def test_committed_inverter_passes_and_a_raised_state_fails(kit, tmp_path):
    rows = check_leakage(kit, "tt", copy_library(tmp_path / "good", INVERTER), [INVERTER], tmp_path / "work", 2,
                         read_bound())
    assert all(found.passed for found in rows) and len(rows) == 3

    rows = {found.when: found for found in check_leakage(kit, "tt", copy_library(tmp_path / "raised", INVERTER, 1.06),
                                                         [INVERTER], tmp_path / "work", 2, read_bound())}
    assert not rows["!A"].passed and rows["!A"].error_pct == pytest.approx(6.0, abs=0.8)
    assert rows["A"].passed


def test_library_written_from_round_off_fails(kit, tmp_path):
    """DFFHQNx1 as the supply current of DC points on the real resistances gave it."""
    lib = tmp_path / "lib" / "tt"
    lib.mkdir(parents=True)
    shutil.copy(CASES / "DFFHQNx1_round_off.lib", lib / "DFFHQNx1_ASAP7_75t_R.lib")
    rows = {found.when: found for found in check_leakage(kit, "tt", tmp_path / "lib", ["DFFHQNx1_ASAP7_75t_R"],
                                                         tmp_path / "work", 2, read_bound())}
    worst = rows["!CLK * !D * QN"]
    assert not worst.passed and worst.spread_pct <= AGREEMENT_PCT
    assert 10 < worst.error_pct < 18
    assert [found.when for found in rows.values() if not found.passed] == [
        "!CLK * D * !QN", "!CLK * D * QN", "!CLK * !D * !QN", "!CLK * !D * QN", CELL_ROW]
