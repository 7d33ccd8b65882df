import re
from pathlib import Path

import pytest

from irlpi.errors import InputError
from irlpi.liberty.reader import read_library
from irlpi.liberty.table import OffTableError

CASES = Path(__file__).parent / "cases" / "liberty"
WRITTEN = Path(__file__).parents[1] / "lib" / "tt" / "DFFHQNx1_ASAP7_75t_R.lib"
CELL = "CASE_DFF"


@pytest.fixture(scope="module")
def library():
    return read_library(CASES / "good.lib")


def constraint(library):
    return library.timing_table(CELL, "D", "CLK", "setup_rising", "rise_constraint")


def test_tree_keeps_groups_in_order_with_lines(library):
    assert [group.label for group in library.root.groups][:2] == ["lu_table_template (width_3)",
                                                                  "lu_table_template (constraint_3x3)"]
    cell = library.cell(CELL)
    assert [group.label for group in cell.groups] == ["pin (CLK)", "pin (D)", "pin (QN)"]
    assert (cell.attribute("area").value, cell.attribute("area").line) == ("0.3", 26)
    assert library.root.attribute("capacitive_load_unit").value == ("1", "ff")
    assert cell.path == CASES / "good.lib"


def test_constraint_grid_points_are_exact(library):
    table = constraint(library)
    assert table.index_1 == (10, 20, 40) and table.index_2 == (5, 15, 35)
    assert table.lookup(10, 5) == 3
    assert table.lookup(20, 35) == 15
    assert table.lookup(40, 15) == 10


def test_constraint_off_the_grid(library):
    table = constraint(library)
    # u = 0.2, v = 0.5: 3 * 0.4 + 5 * 0.4 + 4 * 0.1 + 8 * 0.1
    assert table.lookup(12, 10) == pytest.approx(4.4, rel=1e-6, abs=0)
    # u = v = 0.75 in the last intervals: 8 / 16 + 15 * 3 / 16 + 10 * 3 / 16 + 25 * 9 / 16
    assert table.lookup(35, 30) == pytest.approx(19.25, rel=1e-6, abs=0)
    with pytest.raises(OffTableError):
        table.lookup(41, 30)


def test_pulse_width_takes_its_index_from_the_template(library):
    table = library.timing_table(CELL, "CLK", "CLK", "min_pulse_width", "rise_constraint")
    assert (table.index_1, table.index_2, table.values) == ((10, 20, 40), (), (30, 34, 50))
    assert table.lookup(15) == pytest.approx(32, rel=1e-6, abs=0)
    assert table.lookup(30) == pytest.approx(42, rel=1e-6, abs=0)


def test_pin_power_by_when(library):
    assert library.power_conditions(CELL, "D") == ["CLK * QN", "!CLK * QN"]
    rise, fall = library.input_power(CELL, "D", "!CLK * QN")
    assert rise.values == (0.28, 0.27, 0.3) and fall.values == (0.48, 0.47, 0.5)
    assert fall.lookup(30) == pytest.approx(0.485, rel=1e-6, abs=0)


def test_output_power_by_related_pin(library):
    rise, fall = library.output_power(CELL, "QN", "CLK")
    assert (rise.index_1, rise.index_2) == ((10, 40), (1, 4))
    assert rise.values == ((1.0, 1.2), (1.4, 1.8))
    assert fall.lookup(40, 4) == 0.99


@pytest.mark.parametrize("call, message", [
    (lambda library: library.cell("NOCELL"), r"good\.lib:2: library \(case_reader\) has no cell"),
    (lambda library: library.pin(CELL, "Q"), r"good\.lib:25: .* has no pin \(Q\)"),
    (lambda library: library.timing_table(CELL, "D", "CLK", "hold_rising", "rise_constraint"),
     r"good\.lib:48: pin \(D\) has no timing"),
    (lambda library: library.timing_table(CELL, "D", "CLK", "setup_rising", "fall_constraint"),
     r"good\.lib:50: .* has no fall_constraint"),
    (lambda library: library.input_power(CELL, "D", "CLK*QN"), r"good\.lib:48: .* when \"CLK\*QN\""),
    (lambda library: library.output_power(CELL, "QN", "D"), r"good\.lib:82: .* related_pin D"),
])
def test_missing_parts_are_named(library, call, message):
    with pytest.raises(InputError, match=message):
        call(library)


@pytest.mark.parametrize("name, message", [
    ("short_row", r"short_row\.lib:15: values row 2 .* has 2 numbers, not 3"),
    ("non_number", r"non_number\.lib:15: values .* holds 'eight'"),
    ("decreasing_index", r"decreasing_index\.lib:5: index_1 .* not strictly increasing"),
    ("no_template", r"no_template\.lib:14: .* no index_1 and there is no lu_table_template"),
])
def test_garbled_table_is_named(name, message):
    library = read_library(CASES / f"{name}.lib")
    with pytest.raises(InputError, match=message):
        library.timing_table(CELL, "D", "CLK", "setup_rising", "rise_constraint")


def test_unclosed_group_is_named():
    with pytest.raises(InputError, match=r"unclosed\.lib:23: file ends inside a group"):
        read_library(CASES / "unclosed.lib")


def test_missing_file_is_named():
    with pytest.raises(InputError, match=r"absent\.lib: Liberty file not found"):
        read_library(CASES / "absent.lib")


def test_written_library():
    library = read_library(WRITTEN)
    table = library.timing_table("DFFHQNx1_ASAP7_75t_R", "D", "CLK", "setup_rising", "rise_constraint")
    assert table.lookup(5, 5) == 10.1959


def test_leakage_is_read_by_its_when():
    library = read_library(WRITTEN)
    assert library.leakage("DFFHQNx1_ASAP7_75t_R", "CLK * D * !QN") == pytest.approx(146.654, rel=1e-6, abs=0)
    with pytest.raises(InputError, match='no leakage_power when "CLK \\* D"'):
        library.leakage("DFFHQNx1_ASAP7_75t_R", "CLK * D")


# whole reads

@pytest.mark.parametrize("old, new, words", [
    ('"10.1959, 8.76727', '"abc, 8.76727', "values of rise_constraint (constraint_7x7) holds 'abc'"),
    ('"10.1959, 8.76727', '"nan, 8.76727', "values of rise_constraint (constraint_7x7) holds 'nan'"),
    ('"37.8607, 37.8184', '"37.8607, inf', "values of rise_constraint (width_7) holds 'inf'"),
    ("  capacitance : 0.546067 ;", "  capacitance : abc ;", "capacitance of pin (D) holds 'abc'"),
    ("value : 146.654 ;", "value : nan ;", "value of leakage_power () holds 'nan'"),
    ('index_3 ("38.4056, ', 'index_3 ("38.4056, x, ', "index_3 of vector (current) holds 'x'"),
])
def test_whole_read_names_the_first_garbled_number(tmp_path, old, new, words):
    text = WRITTEN.read_text()
    assert text.count(old) == 1
    path = tmp_path / WRITTEN.name
    path.write_text(text.replace(old, new))
    attribute = words.split()[0]
    line = text[:text.rindex(attribute, 0, text.index(old) + len(old))].count("\n") + 1

    # read on demand the fault waits for its table; read whole it is refused at once
    read_library(path)
    with pytest.raises(InputError, match=re.escape(f"{path}:{line}: {words}, not a number")):
        read_library(path, whole=True)


def test_every_written_library_reads_whole():
    for path in sorted(WRITTEN.parent.glob("*.lib")):
        read_library(path, whole=True)
    read_library(CASES / "good.lib", whole=True)
