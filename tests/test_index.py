import dataclasses

import pytest

from irlpi.char.index import (
    TableIndexError, domain_capacitance, domain_nets, extend_index, require_covered, subdivide)
from irlpi.kit.layers import read_rcx
from irlpi.kit.lef import read_tech_lef
from irlpi.kit.section import fitted_section, wide_figures
from irlpi.study import read_study

KIT_INDEX = (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08)


def test_index_stays_when_the_domain_fits():
    assert extend_index(KIT_INDEX, 46.08) == KIT_INDEX
    assert extend_index(KIT_INDEX, 10.0) == KIT_INDEX


def test_index_doubles_just_past_its_end():
    assert extend_index(KIT_INDEX, 46.081) == KIT_INDEX + (92.16,)
    assert extend_index(KIT_INDEX, 184.33) == KIT_INDEX + (92.16, 184.32, 368.64)


def test_index_refuses_a_net_beyond_eight_doublings():
    extend_index(KIT_INDEX, 46.08 * 2 ** 8)
    with pytest.raises(TableIndexError, match="more than 8 doublings"):
        extend_index(KIT_INDEX, 46.08 * 2 ** 8 * 1.0001)


def test_index_refuses_a_garbled_kit_index():
    with pytest.raises(TableIndexError):
        extend_index((1.44, 0.72), 10.0)


def test_net_just_inside_is_covered_and_just_beyond_refused():
    index = extend_index(KIT_INDEX, 300.0)
    assert require_covered(index, 368.63, "net") == 368.63
    with pytest.raises(TableIndexError, match="368.65 fF lies beyond the load index, which ends at 368.64 fF"):
        require_covered(index, 368.65, "net")


def test_domain_nets_keep_the_baseline_pitch(kit):
    study = read_study("study.toml")
    layer = read_tech_lef(kit.tech_lef)["M7"]
    nets = domain_nets(study, layer)
    assert (0.16, 0.072) in nets
    assert (0.032, 0.032) in nets
    assert (0.032, pytest.approx(0.2, rel=1e-6, abs=0)) in nets


# 500 um of M7 in M6/M8 at Miller factor 2, fF; the narrow wire at its own spacing is the largest
# narrow: ground 0.0562279 fF/um and coupling 0.1051023 fF/um at 0.032 um
NARROW_FF = 500 * (0.0562279 + 4 * 0.1051023)
# wide: ground 0.107708 and coupling 0.0370967 fF/um at the minimum width and 0.072 um, times the
# fitted section's wide-to-minimum ratios
MINIMUM_AT_WIDE_SPACING = (0.107708, 0.0370967)


def wide_ff(kit):
    fit = fitted_section(read_rcx(kit.rcx_rules), 7, "M6/M8", 0.032, None)
    ground, coupling = wide_figures(fit, *MINIMUM_AT_WIDE_SPACING, 0.032, 0.16, 0.072)
    return 500 * (ground + 4 * coupling)


def test_study_domain_fits_the_index_it_sizes(kit):
    study = read_study("study.toml")
    largest = domain_capacitance(kit, study)
    assert largest == pytest.approx(NARROW_FF, rel=1e-6, abs=0)
    assert largest == pytest.approx(238.3185, abs=1e-3)
    index = extend_index(KIT_INDEX, largest)
    assert index[-1] == 368.64


def test_largest_net_in_either_order_of_widths(kit):
    study = read_study("study.toml")
    forward = dataclasses.replace(study, widths_um=(0.032, 0.16))
    backward = dataclasses.replace(study, widths_um=(0.16, 0.032))
    assert domain_capacitance(kit, forward) == pytest.approx(NARROW_FF, rel=1e-6, abs=0)
    assert domain_capacitance(kit, backward) == pytest.approx(NARROW_FF, rel=1e-6, abs=0)

    wide_only = dataclasses.replace(study, widths_um=(0.16,))
    assert domain_capacitance(kit, wide_only) == pytest.approx(wide_ff(kit), rel=1e-6, abs=0)
    # measured, with ground 0.2587 and coupling 0.03776 fF/um
    assert wide_ff(kit) == pytest.approx(204.89, rel=1e-4, abs=0)
    assert wide_ff(kit) < NARROW_FF


def test_subdivide_splits_from_the_start_only():
    slews = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0, 640.0, 1280.0)
    assert subdivide(slews, 320.0, 4) == slews[:7] + (380.5, 452.5, 538.2, 640.0, 761.1, 905.1, 1076.0, 1280.0)
    loads = (0.72, 1.44, 2.88)
    assert subdivide(loads, 0.72, 2) == (0.72, 1.018, 1.44, 2.036, 2.88)
    # the last interval is split and the ends are kept exactly
    assert subdivide((92.16, 184.32, 368.64), 92.16, 2) == (92.16, 130.3, 184.32, 260.7, 368.64)
    assert subdivide(loads, 2.88, 2) == loads
    assert subdivide(loads, 0.72, 1) == loads


@pytest.mark.parametrize("start, parts", [(300.0, 2), (320.0, 0)])
def test_subdivide_refuses_a_start_off_the_index_or_no_steps(start, parts):
    with pytest.raises(TableIndexError, match="cannot split"):
        subdivide((160.0, 320.0, 640.0), start, parts)


def test_subdivide_refuses_points_that_round_together():
    with pytest.raises(TableIndexError, match="repeats a point"):
        subdivide((1000.0, 1000.1), 1000.0, 2)
