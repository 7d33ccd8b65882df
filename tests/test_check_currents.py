import os
import re
from pathlib import Path
from string import Template

import pytest

from irlpi.char.cells import load_cells
from irlpi.check.constraints import Bound
from irlpi.check.currents import (
    ArcCheck, ccs_rows, check_currents, check_library, grid_point, judge_charge, judge_delay,
    library_arcs, netlist, parasitics, path_delay, read_tables, run_sta, script, sensitise, summary,
    vector_figures)
from irlpi.cli import main
from irlpi.errors import IrlpiError
from irlpi.kit.liberty_header import read_header
from irlpi.liberty.current import SWING_FRACTIONS, CurrentVector
from irlpi.liberty.reader import Library, parse_library, read_library
from irlpi.liberty.table import Table

from liberty_text import Units

BOUND = Bound(5.0, 2.0)
CASES = Path(__file__).parent / "cases" / "currents"
SAMPLE = CASES / "tt" / "INVx1_ASAP7_75t_R.lib"
TEMPLATE = Template((CASES / "inverter_template.lib").read_text())
SLEWS = (10.0, 30.0, 90.0)
LOADS = (1.0, 3.0, 9.0)
# linear delay and transition of the template inverter (ps, ps per ps of slew, ps per fF)
MODEL = {"rise": ((4.0, 0.25, 3.5), (3.0, 0.35, 6.0)), "fall": ((3.5, 0.22, 3.0), (2.5, 0.3, 5.0))}
SIGNS = {"rise": 1.0, "fall": -1.0}
# a pulse from 0.7 uA up to 69.3 uA and back over 20 ps holds 2 x 10 ps x 35 uA = 0.7 fC, which is 1 fF
# times the template's 0.7 V
TRIANGLE = ((0.0, 10.0, 20.0), (0.0007, 0.0693, 0.0007))


# template inverter

def model(edge, kind, slew, load):
    base, per_slew, per_load = MODEL[edge][0 if kind == "delay" else 1]
    return base + per_slew * slew + per_load * load


def ramp(edge, slew, load):
    """Times and currents of a straight output ramp that meets the template's delay and transition."""
    reference = 0.625 * slew
    middle = reference + model(edge, "delay", slew, load)
    span = model(edge, "transition", slew, load) / 0.8
    times = tuple(middle + (fraction - 0.5) * span for fraction in SWING_FRACTIONS)
    current = SIGNS[edge] * load * 0.7 / span
    return reference, times, tuple(current for _ in times)


def vector_text(slew, load, reference, times, currents):
    return "\n".join([
        "          vector (current) {", f"            reference_time : {reference:g} ;",
        f'            index_1 ("{slew:g}") ;', f'            index_2 ("{load:g}") ;',
        '            index_3 ("' + ", ".join(f"{time:.6g}" for time in times) + '") ;',
        '            values ("' + ", ".join(f"{current:.6g}" for current in currents) + '") ;',
        "          }"])


def inverter(tmp_path, changed=None, edges=None):
    """The template inverter with straight ramps; changed maps (edge, slew, load) to (times, currents)."""
    changed = changed or {}
    fields = {}
    for edge in ("rise", "fall"):
        blocks = []
        for slew in SLEWS:
            for load in LOADS:
                reference, times, currents = ramp(edge, slew, load)
                times, currents = changed.get((edge, slew, load), (times, currents))
                blocks.append(vector_text(slew, load, reference, times, currents))
        fields[f"vectors_{edge}"] = "\n".join(blocks)
        for number, slew in enumerate(SLEWS, 1):
            for kind, name in (("delay", f"cell_{edge}"), ("transition", f"{edge}_transition")):
                fields[f"{name}_{number}"] = ", ".join(f"{model(edge, kind, slew, load):g}" for load in LOADS)
    if edges:
        fields["vectors_rise"], fields["vectors_fall"] = (fields[f"vectors_{edge}"] for edge in edges)
    path = tmp_path / "tt" / "CASE_INV.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(TEMPLATE.substitute(fields))
    return path


def checked(tmp_path, path):
    return check_library(path, tmp_path / "work", BOUND, load_cells())


def part(rows, name, edge=None):
    return [row for row in rows if row.part == name and (edge is None or row.edge == edge)]


def edit(path, pattern, replacement):
    text = path.read_text()
    changed = re.sub(pattern, replacement, text, count=1, flags=re.S)
    assert changed != text
    path.write_text(changed)


def test_template_inverter_passes_whole(tmp_path):
    rows = checked(tmp_path, inverter(tmp_path))
    assert rows and all(row.passed for row in rows), [row for row in rows if not row.passed]
    assert len(part(rows, "charge")) == 2 * len(SLEWS) * len(LOADS)
    for row in part(rows, "ccs_ceff"):
        assert (row.slew, row.load) == (30.0, 3.0)
        assert row.value != row.dmp_ceff


# charge

def test_charge_by_hand():
    triangle = CurrentVector(10.0, 1.0, 6.25, *TRIANGLE)
    value, reference, error, bound, passed = judge_charge(triangle, "rise", Units)
    assert value == pytest.approx(0.7, rel=1e-6, abs=0) and reference == pytest.approx(0.7, rel=1e-6, abs=0)
    assert error == pytest.approx(0.0, abs=1e-12) and bound == pytest.approx(0.007, rel=1e-6, abs=0) and passed


def test_charge_by_hand_through_the_file(tmp_path):
    path = inverter(tmp_path, {("rise", 10.0, 1.0): (tuple(time + 6.0 for time in TRIANGLE[0]), TRIANGLE[1])})
    row = [row for row in part(checked(tmp_path, path), "charge", "rise") if (row.slew, row.load) == (10.0, 1.0)]
    assert row[0].value == pytest.approx(0.7, rel=1e-6, abs=0) and row[0].passed


@pytest.mark.parametrize("scale, passed", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_charge_just_inside_and_just_past_one_percent(scale, passed, edge):
    currents = tuple(SIGNS[edge] * scale * current for current in TRIANGLE[1])
    assert judge_charge(CurrentVector(10.0, 1.0, 6.25, TRIANGLE[0], currents), edge, Units)[4] is passed


@pytest.mark.parametrize("scale, passed", [(1.0099, True), (1.0101, False), (0.9899, False)])
def test_charge_edges_read_from_the_file(tmp_path, scale, passed):
    currents = tuple(-scale * current for current in TRIANGLE[1])
    path = inverter(tmp_path, {("fall", 30.0, 1.0): (tuple(time + 19.0 for time in TRIANGLE[0]), currents)})
    rows = part(checked(tmp_path, path), "charge", "fall")
    assert [(row.slew, row.load) for row in rows if not row.passed] == ([] if passed else [(30.0, 1.0)])


def test_vectors_off_the_delay_grid_fail(tmp_path):
    path = inverter(tmp_path)
    edit(path, r'output_current_rise \(\) \{(.*?)\n        \}',
         lambda match: match.group(0).replace('index_2 ("9")', 'index_2 ("8")'))
    rows = part(checked(tmp_path, path), "grid")
    assert [row.passed for row in rows] == [False, True]
    assert "loads 1 3 8" in rows[0].reason


# refusals

def test_rise_and_fall_swapped_fail_naming_the_file(tmp_path):
    path = inverter(tmp_path, edges=("fall", "rise"))
    rows = checked(tmp_path, path)
    refused = part(rows, "vectors")
    assert [row.edge for row in refused] == ["rise", "fall"]
    assert all(str(path) in row.reason and "wrong sign" in row.reason for row in refused)
    assert not any(row.passed for row in rows)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"          vector \(current\) \{.*?\}\n", "", "no vector at slew 10 and load 1"),
    (r'(index_3 \("[^"]*"\) ;\s*values \(")(\d)', r'\1x\2', "not a number"),
    (r'(index_3 \("[^"]*"\) ;\s*values \(")(\d)', r'\1-\2', "wrong sign"),
])
def test_a_bad_vector_is_refused_with_the_file_named(tmp_path, pattern, replacement, message):
    path = inverter(tmp_path)
    edit(path, pattern, replacement)
    rows = checked(tmp_path, path)
    refused = part(rows, "vectors")
    assert len(refused) == 1 and refused[0].edge == "rise" and not refused[0].passed
    assert message in refused[0].reason and str(path) in refused[0].reason
    assert not part(rows, "ccs_ceff", "rise") and part(rows, "ccs_ceff", "fall")


def test_library_without_current_groups_fails(tmp_path):
    path = inverter(tmp_path)
    edit(path, r"        output_current_rise \(\) \{.*\n      \}\n    \}", "      }\n    }")
    rows = checked(tmp_path, path)
    assert [row.edge for row in part(rows, "vectors")] == ["rise", "fall"]
    assert all("has no output_current_" in row.reason for row in rows)
    assert not any(row.passed for row in rows)



def without_rise_group(tmp_path, banner):
    path = inverter(tmp_path)
    edit(path, r"        output_current_rise \(\) \{.*?\n        \}\n", "")
    edit(path, r"^/\*.*?\*/", f"/*\n  {banner}\n*/")
    return path


def test_an_edge_left_out_by_its_banner_passes_with_the_note(tmp_path):
    note = "output_current_rise of A to Y left out: 1 of 9 vectors miss the load's charge by more than 1%"
    rows = checked(tmp_path, without_rise_group(tmp_path, note))
    vectors, = part(rows, "vectors")
    assert (vectors.edge, vectors.passed, vectors.reason) == ("rise", True, note)
    assert not part(rows, "charge", "rise") and not part(rows, "ccs_ceff", "rise")
    assert all(row.passed for row in rows) and part(rows, "ccs_ceff", "fall")


@pytest.mark.parametrize("banner", ["output_current_fall of A to Y left out: wrong edge",
                                    "output_current_rise of B to Y left out: wrong pin", "written by a test"])
def test_a_missing_edge_that_no_note_names_fails(tmp_path, banner):
    rows = checked(tmp_path, without_rise_group(tmp_path, banner))
    vectors, = part(rows, "vectors")
    assert not vectors.passed and "has no output_current_rise" in vectors.reason


# the ccs_ceff comparison

@pytest.mark.parametrize("ccs, passed", [(104.99, True), (105.01, False), (95.01, True), (94.99, False)])
def test_delay_just_inside_and_just_past_five_percent(ccs, passed):
    assert judge_delay(BOUND, ccs, 100.2, 100.0)[2] is passed


@pytest.mark.parametrize("ccs, passed", [(11.99, True), (12.01, False), (8.01, True), (7.99, False)])
def test_delay_just_inside_and_just_past_two_ps(ccs, passed):
    assert judge_delay(BOUND, ccs, 10.3, 10.0)[2] is passed


def test_ccs_equal_to_dmp_fails_as_not_used():
    error, limit, passed, reason = judge_delay(BOUND, 100.0, 100.0, 100.0)
    assert not passed and "not used" in reason


def test_grid_point_rule():
    kit = Table((5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0), (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08),
                tuple((1.0,) * 7 for _ in range(7)))
    assert grid_point(kit) == (40.0, 5.76)
    narrow = Table((5.0, 10.0, 20.0), (1.0, 1.5, 3.0, 4.0), tuple((1.0,) * 4 for _ in range(3)))
    assert grid_point(narrow) == (10.0, 3.0)
    with pytest.raises(IrlpiError, match="no interior load"):
        grid_point(Table((5.0, 10.0, 20.0), (1.0, 1.5, 4.0), tuple((1.0,) * 3 for _ in range(3))))


def test_summary_names_the_worst_row_in_either_order():
    arc = ArcCheck("CASE_INV", "Y", "A", "combinational", "negative_unate", ("rise",), ("A",))
    small = arc.row("rise", "ccs_ceff", slew=30.0, load=3.0, error=0.5, bound=2.0, unit="ps", passed=True)
    large = arc.row("rise", "ccs_ceff", slew=90.0, load=9.0, error=-1.5, bound=2.0, unit="ps", passed=True)
    for rows in ([small, large], [large, small]):
        line = summary(rows)[1]
        assert "-1.5" in line and "(90, 9)" in line


def test_path_from_another_pin_is_refused():
    arc = ArcCheck("DHLx2_ASAP7_75t_R", "Q", "D", "combinational", "positive_unate", ("rise",), ("CLK", "D"))
    lines = ["            40.0000    0.0000    0.0000 ^ arc1/CLK (DHLx2_ASAP7_75t_R)",
             "   3.0000   20.0000   61.0000   61.0000 ^ arc1/Q (DHLx2_ASAP7_75t_R)"]
    assert "not from the arc's related pin" in path_delay(lines, "arc1", arc, "rise")[1]
    lines[0] = lines[0].replace("CLK", "D ").replace("^", "v")
    assert "wrong edge" in path_delay(lines, "arc1", arc, "rise")[1]
    lines[0] = lines[0].replace("v", "^")
    assert path_delay(lines, "arc1", arc, "rise") == (61.0, "")
    assert "could be read" in path_delay([line.replace("61.0000", "61,0") for line in lines], "arc1", arc,
                                         "rise")[1]
    assert path_delay(["No paths found."], "arc1", arc, "rise")[1] == "OpenSTA found no path"


def test_side_inputs_and_clocks_from_the_cell_table():
    text = ('library (x) { cell (DHLx2_ASAP7_75t_R) { latch (IQ,IQN) { enable : "CLK" ; data_in : "D" ; } } '
            'cell (ICGx1_ASAP7_75t_R) { } cell (SDFHx1_ASAP7_75t_R) { } }')
    library = Library(parse_library(Path("x.lib"), text))
    cells = load_cells()
    expected = [
        (("DHLx2_ASAP7_75t_R", "Q", "D", "combinational"), "CLK", ()),
        (("DHLx2_ASAP7_75t_R", "Q", "CLK", "rising_edge"), "CLK", ()),
        (("ICGx1_ASAP7_75t_R", "GCLK", "CLK", "combinational"), None, (("ENA", 1), ("SE", 0))),
        (("SDFHx1_ASAP7_75t_R", "QN", "CLK", "rising_edge"), "CLK", (("SE", 0), ("SI", 0))),
    ]
    for (cell, pin, related, timing_type), clock, ties in expected:
        arc = ArcCheck(cell, pin, related, timing_type, "", ("rise", "fall"), ())
        sensitise(arc, library, cells)
        assert (arc.clock, arc.ties) == (clock, ties), cell


# OpenSTA on the sample INVx1, which irlpi wrote

def scaled_values(text, scale):
    def values(match):
        numbers = [float(item) * scale for item in match.group(1).split(",")]
        return 'values ("' + ", ".join(f"{number:g}" for number in numbers) + '") ;'
    return re.sub(r'values \("([^"\\]*)"\) ;', values, text)


def compressed_times(text, scale):
    def times(match):
        numbers = [float(item) for item in match.group(1).split(",")]
        return 'index_3 ("' + ", ".join(f"{numbers[0] + (number - numbers[0]) / scale:.9g}"
                                         for number in numbers) + '") ;'
    return re.sub(r'index_3 \("([^"]*)"\) ;', times, text)


@pytest.fixture(scope="module")
def sample_rows(tmp_path_factory):
    return checked(tmp_path_factory.mktemp("sample"), SAMPLE)


def test_sample_ccs_ceff_lands_on_the_table(sample_rows):
    rows = part(sample_rows, "ccs_ceff")
    assert [row.edge for row in rows] == ["rise", "fall"]
    for row in rows:
        assert (row.slew, row.load) == (160.0, 11.52) and row.passed
        assert abs(row.value - row.dmp_ceff) > 0.05
        assert row.dmp_ceff == pytest.approx(row.reference, abs=0.01)
    assert rows[0].reference == pytest.approx(100.781, rel=1e-6, abs=0)


def test_the_committed_library_passes_whole(tmp_path):
    # the 30 swing fractions of the release cover the tails that the sample's 27 left under-sampled
    rows = checked(tmp_path, Path(__file__).parents[1] / "lib" / "tt" / SAMPLE.name)
    assert rows and all(row.passed for row in rows)
    # 23 slews by 19 loads for each edge
    assert len(part(rows, "charge")) == 874 and len(part(rows, "ccs_ceff")) == 2


def test_sample_misses_only_at_slow_slew_and_small_load(sample_rows):
    # written with 27 swing fractions, whose trapezoid over-counts five slow tails by up to 3.7 percent
    misses = [(row.edge, row.slew, row.load) for row in sample_rows if not row.passed]
    assert misses == [("rise", 5120.0, 0.72), ("rise", 5120.0, 1.44), ("fall", 2560.0, 0.72),
                      ("fall", 5120.0, 0.72), ("fall", 5120.0, 1.44)]


def test_currents_scaled_by_1000_fail_charge_and_move_ccs(tmp_path, sample_rows):
    path = tmp_path / "tt" / SAMPLE.name
    path.parent.mkdir()
    path.write_text(scaled_values(SAMPLE.read_text(), 1000.0))
    rows = checked(tmp_path, path)
    assert not any(row.passed for row in part(rows, "charge"))
    for row, before in zip(part(rows, "ccs_ceff"), part(sample_rows, "ccs_ceff")):
        assert not row.passed and abs(row.value - row.reference) > 10 * row.bound
        assert row.dmp_ceff == pytest.approx(before.dmp_ceff, rel=1e-6, abs=0)


def test_scaled_currents_on_a_shorter_time_axis_pass_charge_and_fail_ccs(tmp_path, sample_rows):
    path = tmp_path / "tt" / SAMPLE.name
    path.parent.mkdir()
    path.write_text(compressed_times(scaled_values(SAMPLE.read_text(), 1000.0), 1000.0))
    rows = checked(tmp_path, path)
    assert [row.passed for row in part(rows, "charge")] == [row.passed for row in part(sample_rows, "charge")]
    assert [row.passed for row in part(rows, "ccs_ceff")] == [False, False]
    assert all(row.value < row.reference - row.bound for row in part(rows, "ccs_ceff"))


def test_latch_arcs_report_their_own_paths(tmp_path):
    # every arc of the committed DHLx2, with or without vectors, reaches sta through its own pins
    library = read_library(Path(__file__).parents[1] / "lib" / "tt" / "DHLx2_ASAP7_75t_R.lib")
    arcs = library_arcs(library)
    for arc in arcs:
        read_tables(library, arc)
        sensitise(arc, library, load_cells())
        arc.point = grid_point(arc.delays["rise"])
    (tmp_path / "currents.v").write_text(netlist(arcs))
    (tmp_path / "currents.spef").write_text(parasitics(arcs))
    (tmp_path / "currents.tcl").write_text(script(library.path, arcs))
    rows = ccs_rows(arcs, *run_sta(tmp_path), BOUND)
    assert [(row.related, row.edge) for row in rows] == [("CLK", "rise"), ("CLK", "fall"), ("D", "rise"),
                                                         ("D", "fall")]
    for row in rows:
        assert row.dmp_ceff == pytest.approx(row.reference, abs=0.01)
    assert rows[0].reference != pytest.approx(rows[2].reference, abs=1.0)


# sta that cannot run

def fake_sta(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "sta"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("body, message", [("kill -SEGV $$", "ended with code -11"),
                                           ("sleep 5", "did not finish in 1 s"),
                                           ("echo irlpi-path 1 rise dmp_ceff_elmore", "before its last report")])
def test_sta_that_fails_fails_the_rows(tmp_path, monkeypatch, body, message):
    path = inverter(tmp_path)
    fake_sta(tmp_path, monkeypatch, body)
    rows = check_library(path, tmp_path / "work", BOUND, load_cells(), timeout=1)
    failed = part(rows, "ccs_ceff")
    assert len(failed) == 2 and all(message in row.reason and not row.passed for row in failed)


def test_sta_missing_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(IrlpiError, match="sta .OpenSTA. is not on PATH"):
        check_currents(tmp_path, "tt", ["CASE_INV"], tmp_path / "work", BOUND)


# command line

def test_command_passes_and_fails_by_the_rows(tmp_path, capsys):
    inverter(tmp_path / "good")
    assert main(["--work", str(tmp_path / "work"), "check", "currents", "--lib", str(tmp_path / "good")]) == 0
    lines = (tmp_path / "work" / "check" / "currents.csv").read_text().splitlines()
    assert lines[0].startswith("cell,pin,related,timing_type,edge,part,slew,load,value,reference,dmp_ceff")
    # a grid row, a charge row and two shape rows for every vector, and a ccs_ceff row, on each edge
    assert len(lines) == 1 + 2 * (1 + 3 * len(SLEWS) * len(LOADS) + 1)
    assert (tmp_path / "work" / "check" / "currents" / "CASE_INV" / "currents.tcl").is_file()
    swapped = inverter(tmp_path / "swapped", edges=("fall", "rise"))
    assert main(["check", "currents", "--lib", str(tmp_path / "swapped"), "--work", str(tmp_path / "work")]) == 1
    assert str(swapped) in capsys.readouterr().out


def test_command_refuses_a_cell_without_library(tmp_path, capsys):
    assert main(["check", "currents", "--lib", str(CASES), "--cells", "NOCELL", "--work", str(tmp_path)]) == 1
    assert "holds no library of NOCELL" in capsys.readouterr().err
    (tmp_path / "empty" / "tt").mkdir(parents=True)
    assert main(["check", "currents", "--lib", str(tmp_path / "empty"), "--work", str(tmp_path)]) == 1
    assert "holds no library at tt" in capsys.readouterr().err


def test_garbled_delay_table_fails_naming_the_file(tmp_path):
    path = inverter(tmp_path)
    edit(path, r'(cell_fall \(delay_3x3\) \{\s*values \(")(\d)', r"\1x\2")
    rows = checked(tmp_path, path)
    refused = part(rows, "delays")
    assert [row.edge for row in refused] == ["fall"] and str(path) in refused[0].reason
    assert not part(rows, "ccs_ceff", "fall") and part(rows, "ccs_ceff", "rise")[0].passed



# the vector's own delay and transition

def test_vector_figures_of_a_straight_ramp_by_hand():
    reference, times, currents = ramp("rise", 30.0, 3.0)
    span = model("rise", "transition", 30.0, 3.0) / 0.8
    vector = CurrentVector(30.0, 3.0, reference, times, currents)
    delay, transition = vector_figures(vector, "rise", read_header(SAMPLE))
    # the charge starts at the first sample, 0.2 percent of the swing late
    assert delay == pytest.approx(model("rise", "delay", 30.0, 3.0) + SWING_FRACTIONS[0] * span, rel=1e-9, abs=0)
    assert transition == pytest.approx(model("rise", "transition", 30.0, 3.0), rel=1e-9, abs=0)


def shape_error(tmp_path, name, shift):
    """The delay row at 30 ps and 3 fF rise with that vector's times moved by shift."""
    reference, times, currents = ramp("rise", 30.0, 3.0)
    path = inverter(tmp_path / name, {("rise", 30.0, 3.0): (tuple(time + shift for time in times), currents)})
    rows = [row for row in part(checked(tmp_path / name, path), "delay", "rise")
            if (row.slew, row.load) == (30.0, 3.0)]
    return rows[0]


def test_a_vector_delay_just_past_the_bound_fails(tmp_path):
    baseline = shape_error(tmp_path, "base", 0.0)
    assert baseline.passed and baseline.bound == pytest.approx(2.0, rel=1e-9, abs=0)
    inside = shape_error(tmp_path, "inside", baseline.bound - baseline.error - 0.01)
    past = shape_error(tmp_path, "past", baseline.bound - baseline.error + 0.01)
    early = shape_error(tmp_path, "early", -baseline.bound - baseline.error - 0.01)
    assert inside.passed and not past.passed and not early.passed
    assert "misses the table" in past.reason


def test_a_tilt_that_keeps_the_charge_fails_the_shape(tmp_path):
    reference, times, currents = ramp("fall", 90.0, 9.0)
    centre, half = (times[0] + times[-1]) / 2, (times[-1] - times[0]) / 2
    # 30 percent more current at the start and less at the end, linear in time, so the same charge
    tilted = tuple(current * (1 + 0.3 * (centre - time) / half) for time, current in zip(times, currents))
    path = inverter(tmp_path, {("fall", 90.0, 9.0): (times, tilted)})
    rows = checked(tmp_path, path)
    charge, = [row for row in part(rows, "charge", "fall") if (row.slew, row.load) == (90.0, 9.0)]
    shape = [row for row in rows if row.part in ("delay", "transition") and (row.slew, row.load) == (90.0, 9.0)
             and row.edge == "fall"]
    assert charge.passed
    assert not all(row.passed for row in shape)


@pytest.mark.parametrize("apart, used", [(0.99e-4, False), (1.01e-4, True), (-1.01e-4, True)])
def test_ccs_just_apart_from_dmp_counts_as_used(apart, used):
    error, limit, passed, why = judge_delay(BOUND, 100.0 + apart, 100.0, 100.0)
    assert passed == used
    assert ("vectors were not used" in why) == (not used)


def test_banner_run_is_read_and_a_banner_without_one_refused(tmp_path):
    from irlpi.errors import InputError
    from irlpi.liberty.current import banner_run

    named = tmp_path / "named.lib"
    named.write_text("/*\nGenerated by irlpi\nrun char-tt-20261221T165504Z of 8 cells\n*/\nlibrary (x) {\n}\n")
    assert banner_run(named) == "char-tt-20261221T165504Z"
    bare = tmp_path / "bare.lib"
    bare.write_text("/*\nGenerated by irlpi\n*/\nlibrary (x) {\n}\n")
    with pytest.raises(InputError, match="names no run"):
        banner_run(bare)
