import dataclasses
import math
from pathlib import Path

import pytest

from irlpi.bus.geometry import build_bus
from irlpi.errors import InputError, IrlpiError
from irlpi.kit.layers import (context_name, contexts_with_rows, minimum_width_capacitance, parse_context, read_rcx,
                              wire_capacitance)
from irlpi.kit.lef import read_tech_lef
from irlpi.kit.section import context_capacitance, fitted_section, net_capacitance_bound, solve, wide_figures

CASES = Path(__file__).parent / "cases" / "coupling"
CASE_LEF = Path(__file__).parent / "cases" / "layers" / "tech.lef"

MINIMUM_WIDTH = 0.032
# M7 OVER 6 UNDER 8 at 0.072 um: the per-side fringe doubled, and the coupling, fF per um
MINIMUM_GROUND = 2 * 5.3854e-5 * 1000
MINIMUM_COUPLING = 3.70967e-5 * 1000


def line_of(path, text):
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if text in line:
            return number
    raise AssertionError(f"{text} not in {path}")


def case_capacitance(name, spacing):
    return wire_capacitance(read_rcx(CASES / name), 2, spacing, 1, 3)


# wide wire

@pytest.fixture(scope="module")
def rules(kit):
    return read_rcx(kit.rcx_rules)


@pytest.fixture(scope="module")
def m7(kit):
    return read_tech_lef(kit.tech_lef)["M7"]


@pytest.fixture(scope="module")
def fit(rules):
    return fitted_section(rules, 7, "M6/M8", MINIMUM_WIDTH, None)


def test_wide_wire_takes_the_fitted_ratio(kit, fit):
    bus = build_bus(kit, width_um=0.16)
    ground, coupling = wide_figures(fit, MINIMUM_GROUND, MINIMUM_COUPLING, MINIMUM_WIDTH, 0.16, 0.072)
    assert bus.ground_ff_per_um == pytest.approx(ground, rel=1e-12, abs=0)
    assert bus.coupling_ff_per_um == pytest.approx(coupling, rel=1e-12, abs=0)

    # measured, and within 5 percent of the 0.259 fF/um in the Design review of the irlpi plan, R24
    assert bus.ground_ff_per_um == pytest.approx(0.2587, rel=2e-4, abs=0)
    assert bus.coupling_ff_per_um == pytest.approx(0.03776, rel=2e-4, abs=0)
    assert bus.ground_ff_per_um == pytest.approx(0.259, rel=0.05, abs=0)

    # coupling moves with the ratio too, by less than 5 percent of the rules' figure at the same spacing
    assert bus.coupling_ff_per_um != pytest.approx(MINIMUM_COUPLING, rel=1e-3, abs=0)
    assert bus.coupling_ff_per_um == pytest.approx(MINIMUM_COUPLING, rel=0.05, abs=0)


def test_wide_wire_ratio_is_the_solve_at_both_widths(kit, fit):
    bus = build_bus(kit, width_um=0.16)
    wide = solve(fit.section, 0.16, 0.072, fit.mesh)
    narrow = solve(fit.section, MINIMUM_WIDTH, 0.072, fit.mesh)
    assert bus.ground_ff_per_um == pytest.approx(MINIMUM_GROUND * wide[0] / narrow[0], rel=1e-12, abs=0)
    assert bus.coupling_ff_per_um == pytest.approx(MINIMUM_COUPLING * wide[1] / narrow[1], rel=1e-12, abs=0)


def test_wide_wire_is_lighter_than_whole_width_scaling(kit):
    bus = build_bus(kit, width_um=0.16)
    assert MINIMUM_GROUND * 5 == pytest.approx(0.53854, rel=1e-6, abs=0)
    # measured 0.48 of the whole-width figure
    assert MINIMUM_GROUND < bus.ground_ff_per_um < 0.5 * MINIMUM_GROUND * 5


@pytest.mark.parametrize("context", ["M6/M8", "M6/none", "none/M8"])
@pytest.mark.parametrize("spacing, keep_pitch", [(0.032, None), (0.05, None), (None, 0.16)])
def test_minimum_width_keeps_the_rules_figures(kit, rules, m7, context, spacing, keep_pitch):
    # on a row, off the rows, and among the rows whose coupling the rules folded into ground
    bus = build_bus(kit, width_um=MINIMUM_WIDTH, spacing_um=spacing, keep_pitch_of_um=keep_pitch, context=context)
    wanted = minimum_width_capacitance(m7, rules, 7, bus.spacing_um, context)
    assert (bus.ground_ff_per_um, bus.coupling_ff_per_um) == wanted
    fitted = fitted_section(rules, 7, context, MINIMUM_WIDTH, None).section
    assert (bus.thickness_um, bus.below_um, bus.above_um, bus.permittivity) == dataclasses.astuple(fitted)


def test_open_context_takes_its_own_fit(kit, rules, m7):
    bus = build_bus(kit, width_um=0.16, context="M6/none")
    fitted = fitted_section(rules, 7, "M6/none", MINIMUM_WIDTH, None)
    assert (bus.thickness_um, bus.below_um, bus.above_um, bus.permittivity) == dataclasses.astuple(fitted.section)
    assert bus.above_um is None and bus.below_um > 0

    minimum = minimum_width_capacitance(m7, rules, 7, 0.072, "M6/none")
    wanted = wide_figures(fitted, *minimum, MINIMUM_WIDTH, 0.16, 0.072)
    assert (bus.ground_ff_per_um, bus.coupling_ff_per_um) == pytest.approx(wanted, rel=1e-12, abs=0)
    closed = build_bus(kit, width_um=0.16)
    assert bus.ground_ff_per_um != pytest.approx(closed.ground_ff_per_um, rel=0.01, abs=0)


def test_aspect_ratio_is_no_longer_an_input(kit):
    with pytest.raises(TypeError, match="aspect_ratio"):
        build_bus(kit, width_um=0.16, aspect_ratio=2.0)


def test_context_capacitance_is_the_bus_model(kit, rules, m7):
    bus = build_bus(kit, width_um=0.16)
    figures = context_capacitance(m7, rules, 7, 0.16, 0.072)
    assert figures == pytest.approx((bus.ground_ff_per_um, bus.coupling_ff_per_um), rel=1e-12, abs=0)


def test_bound_uses_the_bus_model(kit, rules, m7):
    bus = build_bus(kit, length_um=500, width_um=0.16)
    bound = net_capacitance_bound(m7, rules, 7, 0.16, 0.072, 500, 2.0)
    assert bound == pytest.approx(500 * (bus.ground_ff_per_um + 4 * bus.coupling_ff_per_um), rel=1e-12, abs=0)
    assert bound == pytest.approx(500 * (0.2587 + 4 * 0.03776), rel=2e-4, abs=0)


def test_bound_off_the_rows(rules, m7, fit):
    # rows at 0.072 and 0.084 um, half way to 0.078; Miller factor 1.5 over 100 um
    ground = 2 * (5.3854e-5 + (5.47219e-5 - 5.3854e-5) / 2) * 1000
    coupling = (3.70967e-5 + (2.97092e-5 - 3.70967e-5) / 2) * 1000
    assert wire_capacitance(rules, 7, 0.078, 6, 8) == pytest.approx((ground, coupling), rel=1e-6, abs=0)
    wide_ground, wide_coupling = wide_figures(fit, ground, coupling, MINIMUM_WIDTH, 0.16, 0.078)
    bound = net_capacitance_bound(m7, rules, 7, 0.16, 0.078, 100, 1.5)
    assert bound == pytest.approx(100 * (wide_ground + 3 * wide_coupling), rel=1e-6, abs=0)


# coupling context

@pytest.mark.parametrize("text, levels", [
    ("M6/M8", (6, 8)), ("M6/none", (6, None)), ("none/M8", (None, 8)), ("substrate/none", (0, None)),
])
def test_parse_context(text, levels):
    assert parse_context(text) == levels
    assert context_name(*levels) == text


@pytest.mark.parametrize("text", ["M6", "M6/M8/M9", "M6:M8", "M6/", "/M8", "M6/M8 ", "none/none", "M6/m8", None])
def test_garbled_context_refused(text):
    with pytest.raises(IrlpiError, match="--context"):
        parse_context(text)


def test_default_context_is_the_lightest_coupling_at_minimum_spacing(kit):
    rules = read_rcx(kit.rcx_rules)
    layer = read_tech_lef(kit.tech_lef)["M7"]
    couplings = {name: context_capacitance(layer, rules, 7, 0.032, 0.032, name)[1]
                 for name in contexts_with_rows(rules, 7)}
    assert len(couplings) == 21
    assert couplings["M6/M8"] == pytest.approx(0.1051023, rel=1e-6, abs=0)
    others = [value for name, value in couplings.items() if name != "M6/M8"]
    assert min(others) == pytest.approx(couplings["M5/M8"], rel=1e-6, abs=0) == pytest.approx(0.10964, abs=1e-5)
    assert max(others) == pytest.approx(couplings["substrate/none"], rel=1e-6, abs=0) == pytest.approx(0.12311, abs=1e-5)


# coupling the rules folded into ground (R16)

def test_narrow_wire_gets_its_coupling_back(kit):
    bus = build_bus(kit, width_um=0.032, keep_pitch_of_um=0.16)

    # least squares of ln(coupling) over the rows at 0.096, 0.108 and 0.12 um (fF per nm): with
    # three equally spaced rows the slope joins the outer two and the line passes through the mean
    slope = math.log(1.6404e-5 / 2.41626e-5) / 0.024
    mean = (math.log(2.41626e-5) + math.log(1.98518e-5) + math.log(1.6404e-5)) / 3
    assert math.exp(slope * 0.012) == pytest.approx(0.824, abs=1e-3)

    def trend(distance):
        return math.exp(mean + slope * (distance - 0.108)) * 1000

    # rows at 0.192 and 0.24 um, a sixth of the way to 0.2
    coupling = trend(0.192) + (trend(0.24) - trend(0.192)) / 6
    assert bus.coupling_ff_per_um == pytest.approx(coupling, rel=1e-9, abs=0)
    assert bus.coupling_ff_per_um == pytest.approx(0.0045, abs=2.5e-4)


def test_narrow_wire_keeps_the_file_total(kit):
    bus = build_bus(kit, width_um=0.032, keep_pitch_of_um=0.16)

    # the file's coupling is zero at 0.192 and 0.24 um, so its total there is twice the fringe
    total = 2 * (7.64592e-5 + (7.92861e-5 - 7.64592e-5) / 6) * 1000
    assert bus.ground_ff_per_um + 2 * bus.coupling_ff_per_um == pytest.approx(total, rel=1e-12, abs=0)
    assert bus.ground_ff_per_um < total


def test_rows_before_the_zeros_are_untouched(kit):
    rules = read_rcx(kit.rcx_rules)
    ground, coupling = wire_capacitance(rules, 7, 0.12, 6, 8)
    assert (ground, coupling) == pytest.approx((2 * 6.21436e-5 * 1000, 1.6404e-5 * 1000), rel=1e-6, abs=0)


def test_fringe_just_positive_is_restored():
    # rows halve per 0.02 um, so the 0.06 um row gets 2e-5 and keeps 1e-9 of fringe (fF per nm)
    ground, coupling = case_capacitance("fringe_just_positive.rules", 0.06)
    assert coupling == pytest.approx(2e-5 * 1000, rel=1e-9, abs=0)
    assert ground == pytest.approx(2 * 1e-9 * 1000, rel=1e-5, abs=0)


def test_fringe_just_negative_is_refused():
    path = CASES / "fringe_just_negative.rules"
    with pytest.raises(InputError, match="negative fringe") as caught:
        case_capacitance(path.name, 0.04)
    assert caught.value.path == str(path)
    assert caught.value.line == line_of(path, "0.06 0 1.9999e-05")
    assert "Metal 2 OVER 1 UNDER 3" in str(caught.value)


@pytest.mark.parametrize("name, count", [("one_row_before_zeros.rules", 1), ("all_zero.rules", 0)])
def test_too_few_rows_for_a_trend_refused(name, count):
    path = CASES / name
    with pytest.raises(InputError, match=f"has {count} positive coupling rows") as caught:
        case_capacitance(name, 0.02)
    assert caught.value.path == str(path)
    assert caught.value.line == line_of(path, "Metal 2 OVER 1 UNDER 3")


def test_flat_trend_refused():
    with pytest.raises(InputError, match="does not fall"):
        case_capacitance("flat_trend.rules", 0.06)


def test_slow_fall_is_restored():
    _, coupling = case_capacitance("slow_fall.rules", 0.06)
    assert coupling == pytest.approx(4e-5 * 1000 * (4e-5 / 4.0001e-5), rel=1e-9, abs=0)


@pytest.mark.parametrize("spacing", [0.04, 0.05, 0.06])
def test_neighbours_without_coupling_refused(spacing):
    path = CASES / "inner_zero.rules"
    layer = read_tech_lef(CASE_LEF)["M2"]
    with pytest.raises(InputError, match=f"at {spacing:g} um spacing") as caught:
        context_capacitance(layer, read_rcx(path), 2, 0.02, spacing, "M1/M3")
    assert caught.value.path == str(path)
    assert "Metal 2 OVER 1 UNDER 3" in str(caught.value)


def test_coupling_just_inside_the_zero_row_builds():
    layer = read_tech_lef(CASE_LEF)["M2"]
    rules = read_rcx(CASES / "inner_zero.rules")
    _, coupling = context_capacitance(layer, rules, 2, 0.02, 0.0399, "M1/M3")
    assert coupling == pytest.approx(1e-4 * 0.0001 / 0.02 * 1000, rel=1e-6, abs=0)

    # a lone wire needs no coupling
    _, coupling = context_capacitance(layer, rules, 2, 0.02, 0.04, "M1/M3", neighbours=False)
    assert coupling == 0.0
