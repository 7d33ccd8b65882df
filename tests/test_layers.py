import os
from pathlib import Path

import pytest

from irlpi.errors import InputError
from irlpi.kit.layers import read_rcx, read_setrc, wire_capacitance
from irlpi.kit.section import net_capacitance_bound
from irlpi.kit.lef import RoutingLayer, cell_size, check_width, read_tech_lef

CASES = Path(__file__).parent / "cases" / "layers"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7"
KIT_TECH_LEF = PLATFORM / "lef" / "asap7_tech_1x_201209.lef"
KIT_CELL_LEF = PLATFORM / "lef" / "asap7sc7p5t_28_R_1x_220121a.lef"
KIT_SETRC = PLATFORM / "setRC.tcl"
KIT_RCX = PLATFORM / "rcx_patterns.rules"


def line_of(path, text):
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if text in line:
            return number
    raise AssertionError(f"{text} not in {path}")


def assert_names(error, path, line):
    assert error.path == str(path)
    assert error.line == line
    if line is None:
        assert str(error).startswith(f"{path}: ")
    else:
        assert str(error).startswith(f"{path}:{line}: ")


@pytest.fixture(scope="module")
def kit_layers():
    return read_tech_lef(KIT_TECH_LEF)


@pytest.fixture(scope="module")
def kit_rcx():
    return read_rcx(KIT_RCX)


@pytest.fixture(scope="module")
def case_layers():
    return read_tech_lef(CASES / "tech.lef")


@pytest.fixture(scope="module")
def case_rcx():
    return read_rcx(CASES / "rcx.rules")


# tech lef

def test_tech_lef_case(case_layers):
    assert sorted(case_layers) == ["M1", "M2", "M3"]
    assert case_layers["M1"] == RoutingLayer("M1", "VERTICAL", 0.02, 0.04, 0.02)
    assert case_layers["M2"] == RoutingLayer(
        "M2", "HORIZONTAL", 0.02, 0.04, 0.02, ((0.0, 0.02), (0.021, 0.06)), (0.02, 0.1, 0.18)
    )
    assert case_layers["M3"] == RoutingLayer("M3", "VERTICAL", 0.05, 0.1, 0.05, ((0.0, 0.05), (0.2, 0.05)))
    assert case_layers["M2"].line == line_of(CASES / "tech.lef", "LAYER M2")


def test_tech_lef_kit(kit_layers):
    m7 = kit_layers["M7"]
    assert m7.direction == "VERTICAL"
    assert m7.width == pytest.approx(0.032, rel=1e-6, abs=0)
    assert m7.pitch == pytest.approx(0.064, rel=1e-6, abs=0)
    assert m7.spacing == pytest.approx(0.032, rel=1e-6, abs=0)
    assert m7.spacing_table == ((0.0, 0.032), (0.033, 0.072))
    assert m7.widths == (0.032, 0.16, 0.288, 0.416, 0.544)
    assert kit_layers["M2"].pitch == pytest.approx(0.036, rel=1e-6, abs=0)
    assert kit_layers["M8"].spacing == pytest.approx(0.04, rel=1e-6, abs=0)
    assert {"M1", "M9", "Pad"} <= set(kit_layers)
    assert not {"V1", "LVTN", "Active"} & set(kit_layers)


def test_tech_lef_missing_file(tmp_path):
    missing = tmp_path / "absent.lef"
    with pytest.raises(InputError) as caught:
        read_tech_lef(missing)
    assert_names(caught.value, missing, None)


@pytest.mark.parametrize(
    "name, text", [("tech_bad_width.lef", "0.0x2"), ("tech_bad_table.lef", "WIDTH 0.021 ;")]
)
def test_tech_lef_garbled_line(name, text):
    path = CASES / name
    with pytest.raises(InputError) as caught:
        read_tech_lef(path)
    assert_names(caught.value, path, line_of(path, text))


def test_min_spacing_threshold(kit_layers, case_layers):
    m7 = kit_layers["M7"]
    assert m7.min_spacing(0.032) == pytest.approx(0.032, rel=1e-6, abs=0)
    assert m7.min_spacing(0.0329) == pytest.approx(0.032, rel=1e-6, abs=0)
    assert m7.min_spacing(0.033) == pytest.approx(0.072, rel=1e-6, abs=0)
    assert case_layers["M2"].min_spacing(0.0209) == pytest.approx(0.02, rel=1e-6, abs=0)
    assert case_layers["M2"].min_spacing(0.021) == pytest.approx(0.06, rel=1e-6, abs=0)
    assert case_layers["M1"].min_spacing(0.5) == pytest.approx(0.02, rel=1e-6, abs=0)


def test_check_width(kit_layers, case_layers):
    m7 = kit_layers["M7"]
    assert check_width(m7, 0.16) == 0.16
    with pytest.raises(InputError) as caught:
        check_width(m7, 0.064)
    assert_names(caught.value, KIT_TECH_LEF, m7.line)
    assert "LEF58_WIDTHTABLE" in str(caught.value)

    assert check_width(case_layers["M1"], 0.03) == 0.03
    with pytest.raises(InputError):
        check_width(case_layers["M1"], 0.01)
    with pytest.raises(InputError):
        check_width(case_layers["M2"], 0.03)


# cell lef

def test_cell_size_case():
    assert cell_size(CASES / "cells.lef", "INVx1_TEST") == (0.15, 0.25)
    assert cell_size(CASES / "cells.lef", "DFFx1_TEST") == (1.05, 0.25)


def test_cell_size_kit():
    width, height = cell_size(KIT_CELL_LEF, "DFFHQNx1_ASAP7_75t_R")
    assert (width, height) == (1.08, 0.27)
    assert width * height == pytest.approx(0.2916, rel=1e-6, abs=0)


def test_cell_size_unknown_cell():
    path = CASES / "cells.lef"
    with pytest.raises(InputError) as caught:
        cell_size(path, "NANDx1_TEST")
    assert_names(caught.value, path, None)
    assert "NANDx1_TEST" in str(caught.value)


def test_cell_size_missing_file(tmp_path):
    missing = tmp_path / "absent.lef"
    with pytest.raises(InputError) as caught:
        cell_size(missing, "INVx1_TEST")
    assert_names(caught.value, missing, None)


def test_cell_size_garbled_line():
    path = CASES / "cells_bad_size.lef"
    with pytest.raises(InputError) as caught:
        cell_size(path, "INVx1_TEST")
    assert_names(caught.value, path, line_of(path, "SIZE"))


# setRC

def test_setrc_case():
    layers = read_setrc(CASES / "setrc.tcl")
    assert sorted(layers) == ["M1", "M2"]
    assert layers["M1"] == pytest.approx((50.0, 0.15), rel=1e-6, abs=0)
    assert layers["M2"] == pytest.approx((20.0, 0.125), rel=1e-6, abs=0)


def test_setrc_kit():
    layers = read_setrc(KIT_SETRC)
    assert layers["M7"] == pytest.approx((12.5311, 0.14703), rel=1e-6, abs=0)
    assert "V7" not in layers


def test_setrc_missing_file(tmp_path):
    missing = tmp_path / "setRC.tcl"
    with pytest.raises(InputError) as caught:
        read_setrc(missing)
    assert_names(caught.value, missing, None)


def test_setrc_garbled_line():
    path = CASES / "setrc_bad_value.tcl"
    with pytest.raises(InputError) as caught:
        read_setrc(path)
    assert_names(caught.value, path, line_of(path, "2.0E-0x2"))


# rcx rules

def test_rcx_case(case_rcx):
    assert sorted(case_rcx) == sorted([
        (2, "RESOVER", 0, None),
        (2, "OVER", 0, None),
        (2, "OVER", 1, None),
        (2, "UNDER", None, 3),
        (2, "DIAGUNDER", None, 3),
        (2, "OVERUNDER", 1, 3),
    ])
    table = case_rcx[(2, "OVERUNDER", 1, 3)]
    assert table.width == 0.02
    assert table.dist == (0.02, 0.04, 0.08, 0.16)
    assert table.coupling == (0.00012, 8e-05, 4e-05, 0.0)
    assert table.line == line_of(CASES / "rcx.rules", "Metal 2 OVER 1 UNDER 3")
    assert case_rcx[(2, "OVER", 1, None)].dist == ()


def test_rcx_kit(kit_rcx):
    table = kit_rcx[(7, "OVERUNDER", 6, 8)]
    assert table.width == 0.032
    assert len(table.dist) == 12
    assert (table.dist[0], table.dist[-1]) == (0.024, 0.288)
    assert kit_rcx[(7, "RESOVER", 0, None)].res[0] == 0.0125095
    assert (7, "DIAGUNDER", None, 8) in kit_rcx


def test_rcx_missing_file(tmp_path):
    missing = tmp_path / "rcx_patterns.rules"
    with pytest.raises(InputError) as caught:
        read_rcx(missing)
    assert_names(caught.value, missing, None)


def test_rcx_garbled_line():
    path = CASES / "rcx_bad_row.rules"
    with pytest.raises(InputError) as caught:
        read_rcx(path)
    assert_names(caught.value, path, line_of(path, "2e-0x5"))


def test_rcx_unknown_table(case_rcx):
    with pytest.raises(InputError) as caught:
        wire_capacitance(case_rcx, 2, 0.04, 0, 3)
    assert_names(caught.value, CASES / "rcx.rules", None)


def test_interpolation_between_rows(case_rcx, kit_rcx):
    # case rows at 0.04 and 0.08 um, a quarter of the way to 0.05; per-side fringe doubled
    ground, coupling = wire_capacitance(case_rcx, 2, 0.05, 1, 3)
    assert coupling == pytest.approx(0.07, rel=1e-6, abs=0)
    assert ground == pytest.approx(2 * 0.0225, rel=1e-6, abs=0)

    # kit rows at 0.024 and 0.048 um, a third of the way to 0.032
    ground, coupling = wire_capacitance(kit_rcx, 7, 0.032, 6, 8)
    assert coupling == pytest.approx((0.00012738 + (6.05469e-05 - 0.00012738) / 3) * 1000, rel=1e-6, abs=0)
    assert ground == pytest.approx(2 * (2.06289e-05 + (4.3084e-05 - 2.06289e-05) / 3) * 1000, rel=1e-6, abs=0)

    ground, coupling = wire_capacitance(kit_rcx, 7, 0.072, 6, 8)
    assert (ground, coupling) == pytest.approx((2 * 0.053854, 0.0370967), rel=1e-6, abs=0)


def test_interpolation_ends(case_rcx, kit_rcx):
    ground, coupling = wire_capacitance(case_rcx, 2, 0.0201, 1, 3)
    assert coupling == pytest.approx(0.12 - 0.04 * 0.0001 / 0.02, rel=1e-6, abs=0)
    assert ground == pytest.approx(2 * (0.01 + 0.01 * 0.0001 / 0.02), rel=1e-6, abs=0)

    # the 0.16 um row's coupling is restored from the ground column, which keeps the total
    ground, coupling = wire_capacitance(case_rcx, 2, 0.1599, 1, 3)
    assert 0 < coupling < 0.04
    assert ground + 2 * coupling == pytest.approx(2 * (0.07 - 0.02 * 0.0799 / 0.08), rel=1e-6, abs=0)

    assert wire_capacitance(kit_rcx, 7, 0.0241, 6, 8)[1] == pytest.approx(
        (0.00012738 - (0.00012738 - 6.05469e-05) * 0.0001 / 0.024) * 1000
    , rel=1e-6, abs=0)
    ground, coupling = wire_capacitance(kit_rcx, 7, 0.2879, 6, 8)
    assert ground + 2 * coupling == pytest.approx(
        2 * (7.57507e-05 + (7.92861e-05 - 7.57507e-05) * 0.0001 / 0.048) * 1000
    , rel=1e-6, abs=0)

    for rules, layer, over, under, spacing in [
        (case_rcx, 2, 1, 3, 0.0199),
        (case_rcx, 2, 1, 3, 0.1601),
        (kit_rcx, 7, 6, 8, 0.0239),
        (kit_rcx, 7, 6, 8, 0.2881),
    ]:
        with pytest.raises(InputError) as caught:
            wire_capacitance(rules, layer, spacing, over, under)
        assert_names(caught.value, rules.path, rules[(layer, "OVERUNDER", over, under)].line)


def test_empty_table_refused(case_rcx):
    with pytest.raises(InputError) as caught:
        wire_capacitance(case_rcx, 2, 0.04, 1, None)
    assert_names(caught.value, CASES / "rcx.rules", case_rcx[(2, "OVER", 1, None)].line)


# capacitance bound

def test_net_capacitance_bound_kit(kit_layers, kit_rcx):
    # M7 width 0.032 spacing 0.032, 500 um, Miller 2, by hand from the OVER 6 UNDER 8 rows
    coupling = (0.00012738 + (6.05469e-05 - 0.00012738) / 3) * 1000
    ground = 2 * (2.06289e-05 + (4.3084e-05 - 2.06289e-05) / 3) * 1000
    expected = 500 * (ground * 0.032 / 0.032 + 2 * 2 * coupling)
    bound = net_capacitance_bound(kit_layers["M7"], kit_rcx, 7, 0.032, 0.032, 500, 2)
    assert bound == pytest.approx(expected, rel=1e-6, abs=0)
    assert bound == pytest.approx(238.3185, abs=1e-3)


def test_net_capacitance_bound_case(case_layers, case_rcx):
    # rows at 0.04 and 0.08 um, halfway to 0.06, at the minimum width 0.02 um
    expected = 100 * (2 * 2.5e-05 * 1000 + 2 * 1.5 * 6e-05 * 1000)
    bound = net_capacitance_bound(case_layers["M2"], case_rcx, 2, 0.02, 0.06, 100, 1.5, "M1/M3")
    assert bound == pytest.approx(expected, rel=1e-6, abs=0)
    assert bound == pytest.approx(23.0, rel=1e-6, abs=0)


def test_net_capacitance_bound_case_too_few_rows_for_a_wide_wire(case_layers, case_rcx):
    # three rows with coupling cannot settle thickness, two heights and permittivity
    with pytest.raises(InputError, match="3 rows with coupling, fewer than the 4 fitted parameters") as caught:
        net_capacitance_bound(case_layers["M2"], case_rcx, 2, 0.1, 0.06, 100, 1.5, "M1/M3")
    assert_names(caught.value, CASES / "rcx.rules", line_of(CASES / "rcx.rules", "Metal 2 OVER 1 UNDER 3"))


def test_net_capacitance_bound_refusals(kit_layers, kit_rcx):
    m7 = kit_layers["M7"]
    with pytest.raises(InputError) as caught:
        net_capacitance_bound(m7, kit_rcx, 7, 0.16, 0.064, 500, 2)
    assert_names(caught.value, KIT_TECH_LEF, m7.line)
    assert "0.072" in str(caught.value)

    with pytest.raises(InputError):
        net_capacitance_bound(m7, kit_rcx, 7, 0.032, 0.0319, 500, 2)
    with pytest.raises(InputError):
        net_capacitance_bound(m7, kit_rcx, 7, 0.05, 0.072, 500, 2)
    with pytest.raises(ValueError):
        net_capacitance_bound(m7, kit_rcx, 6, 0.032, 0.032, 500, 2)
