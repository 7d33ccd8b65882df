import dataclasses
import importlib.util
import json
import shutil
from pathlib import Path

import pytest

from irlpi.errors import InputError, IrlpiError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "sweep"
WORK = CASES / "work"
LOG = CASES / "release_log.txt"

spec = importlib.util.spec_from_file_location("sweep_report", ROOT / "tools" / "sweep_report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


@pytest.fixture
def written(tmp_path):
    output = tmp_path / "sweep_rc.md"
    report.main(WORK, output, LOG)
    return output.read_text()


@pytest.fixture
def work(tmp_path):
    folder = tmp_path / "work"
    shutil.copytree(WORK, folder)
    return folder


def table_row(text, start):
    rows = [line for line in text.splitlines() if line.startswith(start)]
    assert len(rows) == 1, rows
    return [cell.strip() for cell in rows[0].strip("|").split("|")]


# case table

def test_every_case_has_a_row_naming_its_run(written):
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in written.splitlines()
            if " | 0.032 at 0.032 | " in line]
    assert [(cells[0], cells[4], cells[13].split()[0]) for cells in rows] == [
        ("ICGx1", "same_rise", "sweep-tt-20261221T070210Z"),
        ("ICGx3", "same_rise", "sweep-tt-20261221T070010Z"),
        ("ICGx3", "opposite_rise", "sweep-tt-20261221T070010Z"),
        ("ICGx3", "same_rise_active_3_5", "sweep-tt-20261221T070030Z"),
        ("ICGx3_load32", "same_rise", "sweep-tt-20261221T070110Z"),
        ("ICGx3_load32", "opposite_rise", "sweep-tt-20261221T070110Z")]


def test_window_by_hand(written):
    # same_rise settles at -3 ps: -3.5 ps at -200 ps is 0.5 ps off and -20 ps at -100 ps is 17 ps off, so the
    # start lies 0.5/16.5 of a step after -200 ps; 0.5 ps at 100 ps and -60 ps at 0 ps put the end 1.5/60.5 of
    # a step before 100 ps
    start = -200 + 100 * 0.5 / 16.5
    end = 100 - 100 * 1.5 / 60.5
    cells = table_row(written, "| ICGx3 | ICGx3 | 0.032 at 0.032 | 1 | same_rise |")
    assert cells[8] == f"{start:.1f} to {end:.1f}" == "-197.0 to 97.5"
    assert cells[9] == f"{end - start:.1f}"
    assert cells[6:8] == ["-60.00", "0"]
    assert cells[10:13] == ["-3.00", "yes", "none"]


def test_glitch_skews_and_peak(written):
    cells = table_row(written, "| ICGx3 | ICGx3 | 0.032 at 0.032 | 1 | opposite_rise |")
    assert cells[12] == "100 to 200 ps, 2 of 6 points, 650 mV"


@pytest.mark.parametrize("peaks", [(650.0, 420.0), (420.0, 650.0)])
def test_largest_glitch_peak_in_either_order(peaks):
    _, curves = report.read_work(WORK)
    curve = curves[("ICGx3", "opposite_rise")]
    glitches = dict(zip((100.0, 200.0), peaks))
    rows = tuple(dict(row, glitch_peak_mv=glitches.get(row["skew_ps"])) for row in curve.rows)
    assert report._glitches(dataclasses.replace(curve, rows=rows)) == "100 to 200 ps, 2 of 6 points, 650 mV"


def test_points_from_an_earlier_run_are_named(written):
    cells = table_row(written, "| ICGx3 | ICGx3 | 0.032 at 0.032 | 1 | same_rise_active_3_5 |")
    assert cells[13] == "sweep-tt-20261221T070030Z (1 point of sweep-tt-20261221T070020Z)"


def test_load_32_is_told_apart(written):
    cells = table_row(written, "| ICGx3_load32 | ICGx3 | 0.032 at 0.032 | 32 | same_rise |")
    assert cells[9] == "458.3"


# findings

def test_not_closed_curve_listed_with_its_value(written):
    cells = table_row(written, "| ICGx3/opposite_rise |")
    assert cells[1:3] == ["-300 to 200", "delay change 40.00 ps at the high end (200 ps)"]
    assert table_row(written, "| ICGx3 | ICGx3 | 0.032 at 0.032 | 1 | opposite_rise |")[11] == "no, high end 40.00"


def test_load_window_agrees_only_where_load_32_is_wider():
    buses, curves = report.read_work(WORK)
    text = "\n".join(report.load_lines(buses, curves))
    assert table_row(text, "| same_rise |")[1:4] == ["294.5", "458.3", "agrees"]
    assert table_row(text, "| opposite_rise |")[1:4] == ["395.2", "197.4", "does not agree"]


def test_load_window_verdicts_follow_the_swapped_buses():
    buses, curves = report.read_work(WORK)
    swap = {"ICGx3": "ICGx3_load32", "ICGx3_load32": "ICGx3"}
    swapped = {(swap.get(bus, bus), name): curve for (bus, name), curve in curves.items()}
    text = "\n".join(report.load_lines(buses, swapped))
    assert table_row(text, "| same_rise |")[1:4] == ["458.3", "294.5", "does not agree"]
    assert table_row(text, "| opposite_rise |")[1:4] == ["197.4", "395.2", "agrees"]


def test_equal_windows_do_not_agree():
    buses, curves = report.read_work(WORK)
    base = curves[("ICGx3", "same_rise")]
    curves[("ICGx3_load32", "same_rise")] = dataclasses.replace(base, bus="ICGx3_load32")
    text = "\n".join(report.load_lines(buses, curves))
    assert table_row(text, "| same_rise |")[1:4] == ["294.5", "294.5", "does not agree"]


def test_missing_finding_cases_read_not_run(written):
    assert "Not run: ICGx3/same_rise_active_2_6, ICGx3/same_rise_active_1_7, ICGx3/same_rise_active_0_8." in written
    assert ("Not run: ICGx3_wide/same_rise, ICGx3_narrow/same_rise, ICGx3_wide/opposite_rise, "
            "ICGx3_narrow/opposite_rise.") in written
    assert "Not run: ICGx3/same_fall, ICGx1/same_fall, ICGx1/opposite_rise" in written


def test_small_driver_with_the_larger_change_does_not_agree(written):
    assert table_row(written, "| same_rise | -60.00 | -90.00 |")[5] == "does not agree"


@pytest.mark.parametrize("largest, expected", [
    (0.0, "is zero at every point"),
    (1.0, "no point lies more than 1 ps from zero"),
    (1.001, "the change exceeds 1 ps at 1 of 6 points, up to 1.00 ps"),
])
def test_narrow_curve_zero_read_at_the_window_threshold(largest, expected):
    _, curves = report.read_work(WORK)
    curve = curves[("ICGx3", "same_rise")]
    rows = tuple(dict(row, delay_change_ps=largest if index == 3 else 0.0) for index, row in enumerate(curve.rows))
    assert expected in report._zero_sentence(dataclasses.replace(curve, rows=rows))


# release totals

def test_totals_sum_the_sweep_run_lines(written):
    assert table_row(written, "| total, 5 runs |")[1:5] == ["47", "5", "675", "6"]
    assert "The log also holds 3 `irlpi bus` runs" in written
    assert ("sweep-tt-20261221T070020Z wrote ICGx3/same_rise_active_3_5, which sweep-tt-20261221T070030Z "
            "wrote again") in written


def test_no_log_gives_no_totals(tmp_path):
    output = tmp_path / "report.md"
    report.main(WORK, output)
    assert "No release log was given" in output.read_text()


@pytest.mark.parametrize("line, reason", [
    ("irlpi sweep: run sweep-tt-20261221T070210Z, 8 points simulated and 0 read from the cache, 1.2e2 s of ngspice "
     "CPU", "cannot read the sweep run line"),
    ("irlpi sweep: run sweep-tt-20261221T070210Z, 8 points simulated and 0 read from the cache",
     "cannot read the sweep run line"),
    ("irlpi sweep: stopped by SIGTERM; finished points are kept in the cache", "stopped or failed"),
])
def test_unreadable_or_stopped_log_line_fails(tmp_path, line, reason):
    lines = LOG.read_text().splitlines()
    lines[-1] = line
    log = tmp_path / "release.log"
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match=reason) as caught:
        report.main(WORK, tmp_path / "report.md", log)
    assert caught.value.path == log and caught.value.line == len(lines)


def test_log_cut_before_a_run_line_fails(tmp_path):
    log = tmp_path / "release.log"
    log.write_text("\n".join(LOG.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(InputError, match="has no run line, so the release has not finished"):
        report.main(WORK, tmp_path / "report.md", log)


def test_log_without_the_run_of_a_case_fails(tmp_path):
    log = tmp_path / "release.log"
    log.write_text(LOG.read_text().replace("sweep-tt-20261221T070110Z", "sweep-tt-20261221T070111Z"))
    with pytest.raises(InputError, match="sweep-tt-20261221T070110Z' line, the run of ICGx3_load32/same_rise"):
        report.main(WORK, tmp_path / "report.md", log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(InputError, match="cannot be read as a release log"):
        report.main(WORK, tmp_path / "report.md", tmp_path / "release.log")


# bad work folders

def test_garbled_number_fails_naming_the_file_and_line(work, tmp_path):
    path = work / "sweep" / "ICGx3" / "same_rise.csv"
    path.write_text(path.read_text().replace("\n-100,180,-20,", "\n-100,180,-2O,"))
    with pytest.raises(InputError) as caught:
        report.main(work, tmp_path / "report.md")
    assert caught.value.path == path and caught.value.line == 4
    assert "delay_change_ps is '-2O'" in str(caught.value)


def test_missing_record_fails_naming_it(work, tmp_path):
    path = work / "sweep" / "ICGx3_load32" / "opposite_rise.json"
    path.unlink()
    with pytest.raises(InputError, match="is missing") as caught:
        report.main(work, tmp_path / "report.md")
    assert caught.value.path == path


def test_missing_bus_record_fails(work, tmp_path):
    (work / "bus" / "ICGx1" / "bus.json").unlink()
    with pytest.raises(IrlpiError, match="bus/ICGx1/bus.json does not exist"):
        report.main(work, tmp_path / "report.md")


def test_empty_work_folder_fails(tmp_path):
    with pytest.raises(IrlpiError, match="holds no case CSV"):
        report.main(tmp_path, tmp_path / "report.md")


def test_auto_step_of_a_case_is_listed_with_its_inverter_delays(work, tmp_path):
    path = work / "sweep" / "ICGx3" / "same_rise.json"
    record = json.loads(path.read_text())
    record["ranges"][-1]["auto_step"] = {"rise_delay_ps": 9.656, "fall_delay_ps": 8.786}
    path.write_text(json.dumps(record))
    output = tmp_path / "report.md"
    report.main(work, output)
    cells = table_row(output.read_text(), "| ICGx3/same_rise |")
    assert cells[2:4] == ["9.656", "8.786"] and cells[4] == record["run"]
    assert "No case of the work folder was run at the auto step." not in output.read_text()


# case files that take more than one range

def test_run_line_counting_sweep_points_apart_is_summed(tmp_path):
    lines = LOG.read_text().splitlines()
    lines[-1] = ("irlpi sweep: run sweep-tt-20261221T070210Z, 8 sweep points simulated and 0 read from the cache, "
                 "1 other run simulated and 2 read from the cache, 120 s of ngspice CPU")
    log = tmp_path / "release.log"
    log.write_text("\n".join(lines) + "\n")
    output = tmp_path / "report.md"
    report.main(WORK, output, log)
    assert table_row(output.read_text(), "| sweep-tt-20261221T070210Z |")[1:5] == ["9", "2", "120", "1"]


def test_run_line_without_the_other_runs_fails(tmp_path):
    lines = LOG.read_text().splitlines()
    lines[-1] = ("irlpi sweep: run sweep-tt-20261221T070210Z, 8 sweep points simulated and 0 read from the cache, "
                 "120 s of ngspice CPU")
    log = tmp_path / "release.log"
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="cannot read the sweep run line"):
        report.main(WORK, tmp_path / "report.md", log)


def test_range_added_by_a_later_run_keeps_the_case_of_the_first(work, tmp_path):
    path = work / "sweep" / "ICGx3" / "same_rise_active_3_5.json"
    record = json.loads(path.read_text())
    first = dict(record["ranges"][0], run="sweep-tt-20261221T070020Z", skew_ps=[-400.0, -300.0], added=6)
    record["ranges"].insert(0, first)
    path.write_text(json.dumps(record))
    output = tmp_path / "report.md"
    report.main(work, output, LOG)
    text = output.read_text()
    assert "wrote again" not in text
    assert table_row(text, "| sweep-tt-20261221T070020Z |")[4] == "1"
    assert table_row(text, "| sweep-tt-20261221T070030Z |")[4] == "1"


def test_case_of_another_bus_record_is_refused(work, tmp_path):
    path = work / "sweep" / "ICGx3" / "same_rise.json"
    record = json.loads(path.read_text())
    old = record["bus_digest"]
    record["bus_digest"] = "0" * 64
    path.write_text(json.dumps(record))
    csv_path = path.with_suffix(".csv")
    csv_path.write_text(csv_path.read_text().replace(old, "0" * 64))
    with pytest.raises(InputError, match=f"bus record digest 000000000000 .* now has digest {old[:12]}") as caught:
        report.main(work, tmp_path / "report.md")
    assert caught.value.path == path


@pytest.mark.parametrize("column, old, new", [("bus_digest", None, "0" * 64), ("ladder", ",rc,", ",rlc,")])
def test_row_of_another_digest_or_ladder_is_refused_with_its_line(work, tmp_path, column, old, new):
    path = work / "sweep" / "ICGx3" / "same_rise.csv"
    lines = path.read_text().splitlines()
    old = old or json.loads(path.with_suffix(".json").read_text())["bus_digest"]
    lines[3] = lines[3].replace(old, new)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match=f"{column} is '{new.strip(',')}', but the case record gives") as caught:
        report.main(work, tmp_path / "report.md")
    assert caught.value.path == path and caught.value.line == 4
