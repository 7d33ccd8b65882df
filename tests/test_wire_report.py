import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from irlpi.errors import InputError, IrlpiError
from irlpi.kit.layers import context_table, read_rcx
from irlpi.kit.section import Residual

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "wire_report.py"

spec = importlib.util.spec_from_file_location("wire_report", TOOL)
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def residual(spacing, ground_error, coupling_error):
    return Residual(spacing, 1.0, 1.0 + ground_error, 1.0, 1.0 + coupling_error)


# picks

@pytest.mark.parametrize("values", [(-0.131, 0.388, 0.05), (0.05, 0.388, -0.131)])
def test_error_range_in_both_orders(values):
    assert report.error_range(values) == "-13.1 to +38.8"


def test_error_range_of_nothing_fails():
    with pytest.raises(IrlpiError, match="no residuals"):
        report.error_range([])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_row_takes_the_largest_size(order):
    # the negative miss is the larger one, so a plain max would pick the wrong row
    rows = [residual(0.024, 0.30, 0.0), residual(0.048, -0.31, 0.0), residual(0.06, 0.1, 0.0)][::order]
    assert report.worst_row(rows, lambda row: row.ground_error).spacing_um == 0.048


@pytest.mark.parametrize("order", [1, -1])
def test_worst_row_by_coupling(order):
    rows = [residual(0.024, 0.5, -0.027), residual(0.048, -0.4, 0.026)][::order]
    assert report.worst_row(rows, lambda row: row.coupling_error).spacing_um == 0.024


@pytest.mark.parametrize("order", [1, -1])
def test_context_spread_names_lowest_and_highest(order):
    fits = {"M6/M8": SimpleNamespace(residuals=(residual(0.024, 0.388, 0), residual(0.072, -0.131, 0))),
            "M5/M8": SimpleNamespace(residuals=(residual(0.024, 0.36, 0), residual(0.072, -0.178, 0)))}
    names = list(fits)[::order]
    text = report.context_spread_text(fits, names, "between two planes")
    assert text == ("In the 2 contexts between two planes the ground misses run from -17.8 percent "
                    "(M5/M8, 0.072 um row) to +38.8 percent (M6/M8, 0.024 um row).")


def test_context_spread_of_no_context():
    assert report.context_spread_text({}, [], "with an open side") == "No context with an open side was fitted."


def test_line_list():
    assert report.line_list([3420, 3421, 3422]) == "3420 to 3422"
    assert report.line_list([3420, 3422, 3423]) == "3420, 3422, 3423"
    assert report.line_list([3428]) == "3428"


def test_row_line_of_a_spacing_not_in_the_table(kit):
    table = context_table(read_rcx(kit.rcx_rules), 7, "M6/M8")
    assert report.row_line(table, 0.072) == table.first_row + 3
    with pytest.raises(IrlpiError, match="no row at 0.073 um"):
        report.row_line(table, 0.073)


# refused contexts

@pytest.fixture(scope="module")
def rules(kit):
    return read_rcx(kit.rcx_rules)


def failing_fit(rules, failures):
    """A fitted_section stand-in that fails in the named contexts, on the table or a row line."""
    def fit(rules_given, layer, context, width, cache):
        table = context_table(rules, layer, context)
        if context in failures:
            line = table.line if failures[context] == "table" else table.first_row
            raise InputError(f"fit of {context} failed", rules.path, line)
        return SimpleNamespace(context=context)
    return fit


def test_a_fit_failing_on_its_table_is_a_refusal(monkeypatch, rules):
    monkeypatch.setattr(report, "fitted_section", failing_fit(rules, {"M1/M9": "table"}))
    names, fits, refusals = report.context_fits(rules, 0.032)
    assert names[0] == "M6/M8"
    assert refusals == {"M1/M9": "fit of M1/M9 failed"}
    assert set(fits) == set(names) - {"M1/M9"}


def test_a_fit_failing_on_a_row_stops_the_report(monkeypatch, rules):
    monkeypatch.setattr(report, "fitted_section", failing_fit(rules, {"M1/M9": "row"}))
    with pytest.raises(InputError, match="fit of M1/M9 failed"):
        report.context_fits(rules, 0.032)


def test_a_refused_default_context_stops_the_report(monkeypatch, rules):
    monkeypatch.setattr(report, "fitted_section", failing_fit(rules, {"M6/M8": "table"}))
    with pytest.raises(IrlpiError, match="the M6/M8 fit failed: fit of M6/M8 failed"):
        report.context_fits(rules, 0.032)


# missing and garbled kit files

@pytest.fixture
def bare_kit(tmp_path):
    (tmp_path / "pdk" / "asap7").mkdir(parents=True)
    platform = tmp_path / "flow" / "platforms" / "asap7"
    platform.mkdir(parents=True)
    return tmp_path, platform


def run_tool(root, output):
    environment = {**os.environ, "PDK_ROOT": str(root / "pdk"), "FLOW_HOME": str(root / "flow"),
                   "OPENBLAS_NUM_THREADS": "1"}
    return subprocess.run([sys.executable, str(TOOL), str(output)], env=environment, capture_output=True,
                          text=True, timeout=120)


def test_missing_rules_fail(bare_kit):
    root, platform = bare_kit
    output = root / "report.md"
    done = run_tool(root, output)
    assert done.returncode == 1
    assert done.stderr.strip() == f"wire_report: {platform / 'rcx_patterns.rules'}: kit file not found"
    assert not output.exists()


def test_missing_tech_lef_fails(bare_kit, kit):
    root, platform = bare_kit
    shutil.copy(kit.rcx_rules, platform / "rcx_patterns.rules")
    output = root / "report.md"
    done = run_tool(root, output)
    assert done.returncode == 1
    assert done.stderr.strip() == \
        f"wire_report: {platform / 'lef' / 'asap7_tech_1x_201209.lef'}: kit file not found"
    assert not output.exists()


def test_garbled_rules_fail(bare_kit):
    root, platform = bare_kit
    rules = platform / "rcx_patterns.rules"
    rules.write_text("Extraction Rules for OpenRCX\n\nLayerCount 10\nbanana split\n")
    output = root / "report.md"
    done = run_tool(root, output)
    assert done.returncode == 1
    assert done.stderr.strip() == f"wire_report: {rules}:4: cannot parse line: banana split"
    assert not output.exists()
