import csv
import importlib.util
import re
from dataclasses import fields
from pathlib import Path

import pytest

from irlpi.check.constraints import Bound
from irlpi.check.pi_ceff import Row
from irlpi.errors import InputError, IrlpiError

ROOT = Path(__file__).resolve().parent.parent
# the sweep report of the RC release run of the second landing, as committed then
SWEEP = ROOT / "tests" / "cases" / "pi_ceff_report" / "sweep_rc.md"

spec = importlib.util.spec_from_file_location("pi_ceff_report", ROOT / "tools" / "pi_ceff_report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

BOUND = Bound(error_pct=5.0, error_ps=2.0)
OPPOSITE_RISE = ("| DFFHQNx1 | DFFHQNx1 | 0.032 at 0.032 | 1 | opposite_rise | 432.7 | 1524.00 | 1700 | "
                 "-2653.8 to 1720.0 | 4373.8 | 7.93 | yes | 420 to 1700 ps, 65 of 281 points, 700 mV | "
                 "sweep-tt-20261221T075936Z (241 points of sweep-tt-20261221T071824Z) |")


def case(**changes):
    values = dict(bus="DFFHQNx1", driver="DFFHQNx1", wire="0.032 at 0.032", load=1.0, case="same_rise",
                  quiet_ps=440.6, peak_ps=-327.24, peak_skew_ps=-120.0, settled_ps=-7.93, noise_span_ps=None,
                  run="sweep-tt-20261221T071824Z", line=1)
    return report.SweepCase(**(values | changes))


def edited(tmp_path, old, new):
    text = SWEEP.read_text()
    assert old in text
    path = tmp_path / "sweep_rc.md"
    path.write_text(text.replace(old, new, 1))
    return path


# RC sweep report

def test_sweep_cases_of_the_committed_report():
    cases = report.read_sweep_cases(SWEEP)
    assert len(cases) == 44
    opposite = next(item for item in cases if (item.bus, item.case) == ("DFFHQNx1", "opposite_rise"))
    assert (opposite.quiet_ps, opposite.peak_ps, opposite.peak_skew_ps) == (432.7, 1524.0, 1700.0)
    assert opposite.noise_span_ps == (420.0, 1700.0) and opposite.noisy_peak()
    assert opposite.run.startswith("sweep-tt-20261221T075936Z ")
    same = next(item for item in cases if (item.bus, item.case) == ("ICGx3", "same_fall"))
    assert (same.peak_ps, same.peak_skew_ps, same.settled_ps, same.noise_span_ps) == (-134.78, -80.0, 4.30, None)
    assert not same.noisy_peak()
    assert [item.wire for item in cases if item.bus == "ICGx3_narrow"] == ["0.032 at 0.2"] * 2


@pytest.mark.parametrize("old, new, words", [
    ("| 1524.00 | 1700 |", "| 1524.0x | 1700 |", "peak change (ps) is '1524.0x', not a number"),
    ("| 1524.00 | 1700 |", "| 1700 |", "row has 13 cells, not 14"),
    ("420 to 1700 ps, 65 of 281 points", "420 until 1700 ps, 65 of 281 points", "neither none nor a span"),
    ("420 to 1700 ps, 65 of 281 points", "1700 to 420 ps, 65 of 281 points", "runs backwards"),
    ("| 432.7 |", "| |", "quiet delay (ps) is '', not a number"),
    ("sweep-tt-20261221T075936Z (241", "nokit-run (241", "not a sweep run"),
])
def test_garbled_sweep_row_fails(tmp_path, old, new, words):
    path = edited(tmp_path, OPPOSITE_RISE, OPPOSITE_RISE.replace(old, new))
    with pytest.raises(InputError, match=re.escape(words)) as caught:
        report.read_sweep_cases(path)
    assert caught.value.line == 15


def test_row_without_its_closing_bar_fails(tmp_path):
    path = edited(tmp_path, OPPOSITE_RISE, OPPOSITE_RISE[:-2])
    with pytest.raises(InputError, match="row has 0 cells"):
        report.read_sweep_cases(path)


@pytest.mark.parametrize("old, new, words", [
    ("## Cases", "## Case list", "has no Cases section"),
    ("| peak change (ps) | at skew (ps) |", "| peak (ps) | at skew (ps) |", "does not have the columns"),
])
def test_sweep_report_without_its_cases_table_fails(tmp_path, old, new, words):
    with pytest.raises(InputError, match=words):
        report.read_sweep_cases(edited(tmp_path, old, new))


def test_missing_sweep_report_fails(tmp_path):
    with pytest.raises(InputError, match="RC sweep report not found"):
        report.read_sweep_cases(tmp_path / "sweep_rc.md")


def test_single_skew_noise_span(tmp_path):
    row = OPPOSITE_RISE.replace("420 to 1700 ps, 65", "1700 ps, 1")
    found = next(item for item in report.read_sweep_cases(edited(tmp_path, OPPOSITE_RISE, row))
                 if item.line == 15)
    assert found.noise_span_ps == (1700.0, 1700.0) and found.noisy_peak()


@pytest.mark.parametrize("skew, noisy", [(420.0, True), (419.9, False), (1700.0, True), (1700.1, False)])
def test_peak_in_a_noise_span(skew, noisy):
    assert case(noise_span_ps=(420.0, 1700.0), peak_skew_ps=skew).noisy_peak() is noisy


# model's range

@pytest.mark.parametrize("peak, kind", [
    (-294.3, "inside"), (-294.4, "outside"), (294.6, "inside"), (294.7, "outside"), (0.0, "inside"),
])
def test_peak_against_the_model_range(peak, kind):
    assert report.verdict(case(peak_ps=peak), -294.3, 294.6, False)[0] == kind


def test_verdict_words():
    assert report.verdict(case(peak_ps=-327.24), -294.3, 294.6, False)[1] == \
        "outside, 32.9 ps past the Miller 0 change"
    assert report.verdict(case(peak_ps=300.0), -294.3, 294.6, False)[1] == "outside, 5.4 ps past the Miller 2 change"
    noisy = case(peak_ps=1524.0, peak_skew_ps=1700.0, noise_span_ps=(420.0, 1700.0))
    assert report.verdict(noisy, -294.3, 294.6, False) == \
        ("noise failure", "noise failure (crossings > 1 at 420 to 1700 ps), not compared")
    # another net is not compared at all, even where its peak would lie inside
    assert report.verdict(case(peak_ps=0.0), -294.3, 294.6, True)[0] == "not compared"


# worst error

def error(value, truth=100.0, limit=5.0, net="net"):
    return report.Error(net, "rise", value, truth, limit)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_picks_the_larger_error_in_either_order(order):
    errors = [error(103.0, net="small"), error(96.0, net="large")]
    assert report.worst([errors[index] for index in order]).net == "large"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_by_share_of_the_bound(order):
    # 3 ps against 2 ps takes more of its bound than 10 ps against 20 ps
    errors = [error(403.0, truth=400.0, limit=20.0, net="long"), error(33.0, truth=30.0, limit=2.0, net="short")]
    chosen = report.worst([errors[index] for index in order])
    assert chosen.net == "short" and chosen.ps == pytest.approx(3.0, rel=1e-12, abs=0)


def test_worst_of_equal_errors_is_the_first_and_of_none_is_none():
    assert report.worst([error(95.0, net="first"), error(105.0, net="second")]).net == "first"
    assert report.worst([]) is None


# check CSV

def write_rows(path, rows):
    names = [item.name for item in fields(Row)]
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(names)
        writer.writerows(rows)
    return path


GOOD = ["DFFHQNx1_ASAP7_75t_R", "net", "300", "1", "rise", "irlpi", "pin_delay_ps", "252", "256.024", "4.02464",
        "12.6", "True", "True", "False"]


def test_check_rows_are_typed(tmp_path):
    rows = report.read_check_rows(write_rows(tmp_path / "pi_ceff.csv", [GOOD]))
    assert rows[0]["value"] == 256.024 and rows[0]["passed"] is True and rows[0]["held_out"] is False
    assert rows[0]["line"] == 2


@pytest.mark.parametrize("index, cell, words", [
    (8, "256.0x", "cell value is '256.0x', not a number"),
    (11, "yes", "cell passed is 'yes', not True or False"),
    (4, "up", "edge 'up'"),
    (10, "0", "limit is 0.0"),
])
def test_garbled_check_row_fails(tmp_path, index, cell, words):
    row = list(GOOD)
    row[index] = cell
    with pytest.raises(InputError, match=words) as caught:
        report.read_check_rows(write_rows(tmp_path / "pi_ceff.csv", [GOOD, row]))
    assert caught.value.line == 3


def test_check_csv_without_rows_or_header_fails(tmp_path):
    with pytest.raises(InputError, match="holds no rows"):
        report.read_check_rows(write_rows(tmp_path / "pi_ceff.csv", []))
    (tmp_path / "other.csv").write_text("cell,net\n")
    with pytest.raises(InputError, match="not that of irlpi check pi-ceff"):
        report.read_check_rows(tmp_path / "other.csv")
    with pytest.raises(InputError, match="check CSV not found"):
        report.read_check_rows(tmp_path / "none.csv")


def reduction(value=256.024239):
    figures = {"pin_delay_ps": value, "pin_transition_ps": 808.5, "far_delay_ps": 399.4, "far_transition_ps": 961.3}
    truth = {"pin_delay_ps": 251.9996, "pin_transition_ps": 805.0, "far_delay_ps": 408.5, "far_transition_ps": 970.1}
    edge = {"figures": {"irlpi": figures}, "ngspice": truth}
    return {"edges": {"rise": edge, "fall": edge}}


def csv_rows(reduction_record):
    rows = []
    for edge in ("rise", "fall"):
        result = reduction_record["edges"][edge]
        for figure, value in result["figures"]["irlpi"].items():
            truth = result["ngspice"][figure]
            rows.append({"edge": edge, "method": "irlpi", "figure": figure, "value": float(f"{value:.6g}"),
                         "transistor": float(f"{truth:.6g}"), "limit": float(f"{BOUND.limit(truth, 'ps'):.6g}"),
                         "line": len(rows) + 2})
    return rows


def test_csv_and_reduction_of_one_run_agree():
    record = reduction()
    report.check_against_csv(csv_rows(record), record, Path("net.json"), BOUND)


def test_reduction_of_another_run_fails():
    rows = csv_rows(reduction())
    with pytest.raises(InputError, match="rise irlpi pin_delay_ps differs from line 2"):
        report.check_against_csv(rows, reduction(256.0249), Path("net.json"), BOUND)


def test_check_with_another_bound_fails():
    record = reduction()
    with pytest.raises(InputError, match="not that of the pi_ceff bound"):
        report.check_against_csv(csv_rows(record), record, Path("net.json"), Bound(error_pct=4.0, error_ps=2.0))


def test_csv_without_every_irlpi_figure_fails():
    record = reduction()
    rows = [row for row in csv_rows(record) if (row["edge"], row["figure"]) != ("fall", "far_delay_ps")]
    with pytest.raises(InputError, match="lacks irlpi's fall far_delay_ps"):
        report.check_against_csv(rows, record, Path("net.json"), BOUND)


def test_missing_work_folder_fails_without_writing(tmp_path, capsys):
    output = tmp_path / "pi_ceff.md"
    assert report.main(["--work", str(tmp_path / "work"), "--output", str(output)]) == 1
    assert "check CSV not found" in capsys.readouterr().err
    assert not output.exists()


def test_range_needs_every_driver_default_net():
    with pytest.raises(IrlpiError, match="no checked reduction of the default net .* of DHLx2_ASAP7_75t_R"):
        report.range_rows([], report.read_sweep_cases(SWEEP), ("DHLx2_ASAP7_75t_R",))


# nets

def net(cell="DFFHQNx1_ASAP7_75t_R", far=(144.85, 439.19, 733.84), quiet=440.49, length=300.0, missing=None):
    figures = {"pin_delay_ps": 256.0, "pin_transition_ps": 808.5, "far_delay_ps": 399.4, "far_transition_ps": 961.3}
    truth = {"pin_delay_ps": 252.0, "pin_transition_ps": 805.0, "far_delay_ps": 408.5, "far_transition_ps": 970.1}
    methods = {method: dict(figures) for method in ("irlpi", "ceff_ramp_miller_1", "ramp_resistance_miller_1")}
    methods["through_pi"] = {"pin_delay_ps": 239.6, "pin_transition_ps": 797.3}
    for factor, value in zip((0, 1, 2), far):
        methods[f"ceff_ramp_miller_{factor}"] = dict(figures, far_delay_ps=value)
    edge = {"figures": methods, "ngspice": truth}
    opensta = {calculator: {direction: {"driver_delay": 315.8e-12, "driver_slew": 823.3e-12, "far_delay": 459.6e-12,
                                        "far_slew": 914.8e-12, "reason": ""} for direction in ("rise", "fall")}
               for calculator in report.NET_CALCULATORS}
    if missing:
        opensta[missing]["fall"] |= {"far_delay": None, "far_slew": None, "reason": "no wire delay (0 to receiver/A)"}
    record = {"bus": {"layer": "M7", "length_um": length, "width_um": 0.032, "spacing_um": 0.032},
              "receiver_load_inputs": 1.0, "quiet": {"rise": {"delay": quiet}, "fall": {"delay": 389.43}}}
    limits = {(direction, figure): BOUND.limit(truth[figure], "ps") for direction in ("rise", "fall")
              for figure in truth}
    return report.Net(f"{cell}_M7_{length:g}um", Path("work"), {"cell": cell, "edges": {"rise": edge, "fall": edge}},
                      record, Path("bus.json"), False, limits, dict.fromkeys(limits, True), {"calculators": opensta})


def test_calculator_without_a_figure_is_counted_not_dropped():
    lines = report.summary_lines([net(missing="arnoldi")], BOUND)
    row = next(line for line in lines if line.startswith("| OpenSTA arnoldi |"))
    assert "(no figure on 1 of 2)" in row and row.count("no figure on") == 2
    assert "none" in report.figure_lines([net(missing="arnoldi")], "far_delay_ps")[3]
    assert report.absent_lines([net(missing="arnoldi")])[-1] == \
        "| DFFHQNx1 300 um, load 1 | fall | arnoldi | no wire delay (0 to receiver/A) |"


def test_range_of_the_default_net():
    rows = report.range_rows([net()], report.read_sweep_cases(SWEEP), ("DFFHQNx1_ASAP7_75t_R",))
    lines, kinds = report.range_lines(rows)
    assert kinds == [("same", "outside"), ("opposite", "noise failure")] * 2
    assert "| -294.3 to +294.7 | 440.6, 440.5 | -327.24 at -120 | outside, 32.9 ps past the Miller 0 change |" \
        in lines[2]
    assert report._range_summary(kinds) == (
        "Of the 2 same-direction sweep peaks on the default nets, 2 lie outside the usual model's range of delay "
        "change. Of the 2 opposite-direction sweep peaks on the default nets, 2 lie in noise failures and are not "
        "compared.")


@pytest.mark.parametrize("quiet, kind", [(441.6, "outside"), (441.7, "not compared"), (439.6, "outside"),
                                         (439.5, "not compared")])
def test_sweep_of_another_net_is_not_compared(quiet, kind):
    # the sweep's same_rise quiet delay is 440.6 ps, and 1 ps either side still counts as the same net
    rows = report.range_rows([net(quiet=quiet)], report.read_sweep_cases(SWEEP), ("DFFHQNx1_ASAP7_75t_R",))
    assert report.range_lines(rows)[1][0] == ("same", kind)


def test_range_skips_a_net_that_is_not_the_default():
    with pytest.raises(IrlpiError, match="no checked reduction of the default net"):
        report.range_rows([net(length=500.0)], report.read_sweep_cases(SWEEP), ("DFFHQNx1_ASAP7_75t_R",))


def test_range_summary_counts_mixed_kinds():
    kinds = [("same", "inside"), ("same", "outside"), ("same", "inside"), ("opposite", "noise failure")]
    assert report._range_summary(kinds).startswith(
        "Of the 3 same-direction sweep peaks on the default nets, 2 lie inside the usual model's range of delay "
        "change and 1 lie outside")


def test_net_label_names_a_wire_off_the_default():
    assert net().label == "DFFHQNx1 300 um, load 1"
    wide = net()
    wide.record["bus"] |= {"width_um": 0.16, "spacing_um": 0.072}
    assert wide.label == "DFFHQNx1 300 um, 0.16 at 0.072 um, load 1"
