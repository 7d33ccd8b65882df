import dataclasses
import json

import pytest

from irlpi.bus.geometry import build_bus
from irlpi.errors import InputError, IrlpiError
from irlpi.kit.layers import read_rcx
from irlpi.kit.section import fitted_section, wide_figures
from irlpi.units import parse_quantity, parse_range

# M7 OVER 6 UNDER 8 rows at 0.024 and 0.048 um, a third of the way to 0.032; fF per nm
COUPLING_FF_PER_UM = (1.2738e-4 + (6.05469e-5 - 1.2738e-4) / 3) * 1000
GROUND_FF_PER_UM = 2 * (2.06289e-5 + (4.3084e-5 - 2.06289e-5) / 3) * 1000

# setRC.tcl M7 line in ohm and fF per um
SETRC_OHM_PER_UM = 12.5311
SETRC_FF_PER_UM = 0.14703

# M7 OVER 6 UNDER 8 row at 0.072 um: coupling, and the per-side fringe doubled, fF per um
MINIMUM_COUPLING_AT_WIDE_SPACING = 0.0370967
MINIMUM_GROUND_AT_WIDE_SPACING = 2 * 0.053854

SECTION_FIELDS = ("thickness_um", "below_um", "above_um", "permittivity")


def fitted(kit, context="M6/M8"):
    return fitted_section(read_rcx(kit.rcx_rules), 7, context, 0.032, None)


def section_of(bus):
    return tuple(getattr(bus, name) for name in SECTION_FIELDS)


# units

@pytest.mark.parametrize(
    "text, unit, value",
    [
        ("2fF", "F", 2e-15),
        ("20ps", "s", 2e-11),
        ("-100ps", "s", -1e-10),
        ("1.5ns", "s", 1.5e-9),
        ("300um", "m", 3e-4),
        ("0.16um", "m", 1.6e-7),
        ("4mm", "m", 4e-3),
        ("1.2V", "V", 1.2),
        ("3kohm", "ohm", 3000.0),
        ("2Mohm", "ohm", 2e6),
        (".5 um", "m", 5e-7),
        ("1e3nm", "m", 1e-6),
    ],
)
def test_parse_quantity(text, unit, value):
    assert parse_quantity(text, unit) == pytest.approx(value, rel=1e-15, abs=0)


def test_parse_quantity_exact_decimal():
    assert parse_quantity("300um", "m") == 3e-4
    assert parse_quantity("0.032um", "m") == 3.2e-8


@pytest.mark.parametrize(
    "text, unit",
    [
        ("20p", "s"),
        ("300", "m"),
        ("2fF", "s"),
        ("2ff", "F"),
        ("3um", "F"),
        ("3xm", "m"),
        ("um", "m"),
        ("", "m"),
        ("three um", "m"),
        ("1..2um", "m"),
        ("nanum", "m"),
    ],
)
def test_parse_quantity_refused(text, unit):
    with pytest.raises(IrlpiError) as caught:
        parse_quantity(text, unit)
    assert f"'{text}'" in str(caught.value)
    assert f"in {unit} " in str(caught.value)


def test_parse_range():
    assert parse_range("-100ps:100ps", "s") == pytest.approx((-1e-10, 1e-10), rel=1e-6, abs=0)
    assert parse_range("0.5fF:20fF", "F") == pytest.approx((5e-16, 2e-14), rel=1e-6, abs=0)


@pytest.mark.parametrize("text", ["100ps:-100ps", "10ps:10ps", "10ps", "1ps:2ps:3ps", "1ps:2"])
def test_parse_range_refused(text):
    with pytest.raises(IrlpiError):
        parse_range(text, "s")


# default bus

def test_default_bus(kit):
    bus = build_bus(kit)
    assert (bus.layer, bus.layer_number) == ("M7", 7)
    assert bus.width_um == pytest.approx(0.032, rel=1e-6, abs=0)
    assert bus.spacing_um == pytest.approx(0.032, rel=1e-6, abs=0)
    assert bus.pitch_um == pytest.approx(0.064, rel=1e-6, abs=0)
    assert bus.length_um == 300
    assert (bus.wires, bus.victim) == (9, 4)
    assert bus.resistance_ohm_per_um == pytest.approx(SETRC_OHM_PER_UM, rel=1e-12, abs=0)
    assert bus.setrc_capacitance_ff_per_um == pytest.approx(SETRC_FF_PER_UM, rel=1e-12, abs=0)
    assert bus.coupling_ff_per_um == pytest.approx(COUPLING_FF_PER_UM, rel=1e-12, abs=0)
    assert bus.ground_ff_per_um == pytest.approx(GROUND_FF_PER_UM, rel=1e-12, abs=0)
    assert bus.coupling_ff_per_um == pytest.approx(0.1051023, rel=1e-9, abs=0)
    assert bus.ground_ff_per_um == pytest.approx(0.0562278667, rel=1e-9, abs=0)
    assert bus.context == "M6/M8"

    # the section fitted to the M6/M8 rows, with a plane on each side
    assert section_of(bus) == dataclasses.astuple(fitted(kit).section)
    assert bus.below_um > 0 and bus.above_um > 0


def test_bus_json(kit):
    bus = build_bus(kit)
    record = json.loads(json.dumps(bus.to_json()))
    assert record["layer"] == "M7"
    assert record["victim"] == 4
    assert record["coupling_ff_per_um"] == pytest.approx(COUPLING_FF_PER_UM, rel=1e-6, abs=0)
    assert set(record) == {
        "layer", "layer_number", "width_um", "spacing_um", "pitch_um", "length_um", "wires", "victim",
        "resistance_ohm_per_um", "ground_ff_per_um", "coupling_ff_per_um", "setrc_capacitance_ff_per_um",
        "context", "thickness_um", "below_um", "above_um", "permittivity",
    }
    assert record["context"] == "M6/M8"
    assert tuple(record[name] for name in SECTION_FIELDS) == section_of(bus)


def test_wide_bus_json_carries_the_section_of_its_context(kit):
    narrow = build_bus(kit)
    record = json.loads(json.dumps(build_bus(kit, width_um=0.16).to_json()))
    assert tuple(record[name] for name in SECTION_FIELDS) == section_of(narrow)
    assert record["ground_ff_per_um"] == pytest.approx(0.2587, rel=2e-4, abs=0)
    assert record["coupling_ff_per_um"] == pytest.approx(0.03776, rel=2e-4, abs=0)


@pytest.mark.parametrize("context, open_side", [("M6/none", "above_um"), ("none/M8", "below_um")])
def test_open_side_json_has_no_height(kit, context, open_side):
    record = json.loads(json.dumps(build_bus(kit, context=context).to_json()))
    assert record[open_side] is None
    other = "below_um" if open_side == "above_um" else "above_um"
    assert record[other] > 0 and record["thickness_um"] > 0 and record["permittivity"] > 0


@pytest.mark.parametrize("aggressors, wires, victim", [(0, 1, 0), (2, 3, 1), (6, 7, 3)])
def test_aggressor_count(kit, aggressors, wires, victim):
    bus = build_bus(kit, aggressors=aggressors, length_um=120)
    assert (bus.wires, bus.victim, bus.length_um) == (wires, victim, 120)


@pytest.mark.parametrize("aggressors", [1, 7, 10, -2, 2.0])
def test_aggressor_count_refused(kit, aggressors):
    with pytest.raises(IrlpiError) as caught:
        build_bus(kit, aggressors=aggressors)
    assert "even number from 0 to 8" in str(caught.value)


@pytest.mark.parametrize("length", [0, -300, float("nan")])
def test_length_refused(kit, length):
    with pytest.raises(IrlpiError):
        build_bus(kit, length_um=length)


def test_unknown_layer_refused(kit):
    with pytest.raises(InputError) as caught:
        build_bus(kit, layer="M10")
    assert "M10" in str(caught.value)
    assert caught.value.path == str(kit.tech_lef)
    with pytest.raises(InputError):
        build_bus(kit, layer="V6")


@pytest.mark.parametrize("layer, path, reason", [
    ("M1", "rcx_rules", "--context M6/M8: M6 is not below M1; contexts with rows for M1: substrate/none, none/M2"),
    ("M9", "set_rc", "--layer M9 has no set_layer_rc entry"),
])
def test_known_layers_are_those_the_context_can_build(kit, layer, path, reason):
    # M1 has set_layer_rc but no M6/M8 context; M9 has rules rows but no set_layer_rc
    with pytest.raises(InputError) as caught:
        build_bus(kit, layer=layer)
    message = str(caught.value)
    assert caught.value.path == str(getattr(kit, path))
    assert reason in message
    assert message.endswith("(layers with set_layer_rc and rules rows in --context M6/M8: M7)")


# coupling context

def test_open_side_contexts_take_one_sided_tables(kit):
    # M7 OVER 6 and M7 UNDER 8 rows at 0.024 and 0.048 um, a third of the way to 0.032; fF per nm
    over = build_bus(kit, context="M6/none")
    assert over.coupling_ff_per_um == pytest.approx((1.32733e-4 + (7.13044e-5 - 1.32733e-4) / 3) * 1000, rel=1e-6, abs=0)
    assert over.ground_ff_per_um == pytest.approx(2 * (1.90807e-5 + (2.69863e-5 - 1.90807e-5) / 3) * 1000, rel=1e-6, abs=0)
    under = build_bus(kit, context="none/M8")
    assert under.coupling_ff_per_um == pytest.approx((1.37339e-4 + (7.56925e-5 - 1.37339e-4) / 3) * 1000, rel=1e-6, abs=0)
    assert under.ground_ff_per_um == pytest.approx(2 * (1.96967e-5 + (2.10208e-5 - 1.96967e-5) / 3) * 1000, rel=1e-6, abs=0)
    assert (over.context, under.context) == ("M6/none", "none/M8")

    # each takes the section fitted to its own table
    assert section_of(over) == dataclasses.astuple(fitted(kit, "M6/none").section)
    assert section_of(under) == dataclasses.astuple(fitted(kit, "none/M8").section)
    assert (over.above_um, under.below_um) == (None, None)


@pytest.mark.parametrize("context, reason", [
    ("M7/M8", "M7 is not below M7"),
    ("M6/M7", "M7 is not above M7"),
    ("M8/M9", "M8 is not below M7"),
    ("M6/M10", "Metal 7 OVER 6 UNDER 10 has no rows"),
    ("M6/M11", "the rules have no table for M7 in it"),
    ("M6-M8", "is not BELOW/ABOVE"),
    ("M6/M8/M9", "is not BELOW/ABOVE"),
    ("m6/M8", "'m6' is not a layer name"),
    ("M06/M8", "'M06' is not a layer name"),
    ("M0/M8", "'M0' is not a layer name"),
    ("none/none", "leaves both sides open"),
    ("", "is not BELOW/ABOVE"),
])
def test_context_refused_before_anything_runs(kit, context, reason):
    with pytest.raises(InputError) as caught:
        build_bus(kit, context=context)
    message = str(caught.value)
    assert caught.value.path == str(kit.rcx_rules)
    assert f"--context {context}" in message or f"--context {context!r}" in message
    assert reason in message
    assert "contexts with rows for M7: substrate/none, M1/M8, M1/M9, M1/none" in message
    assert "M6/M8, M6/M9, M6/none, none/M8, none/M9" in message


# wide and narrow wires

def test_wide_bus_takes_table_spacing(kit):
    bus = build_bus(kit, width_um=0.16)
    assert bus.spacing_um == pytest.approx(0.072, rel=1e-6, abs=0)
    assert bus.pitch_um == pytest.approx(0.232, rel=1e-6, abs=0)
    assert bus.resistance_ohm_per_um == pytest.approx(SETRC_OHM_PER_UM * 0.032 / 0.16, rel=1e-6, abs=0)

    # row at 0.072 um, times the fitted section's wide-to-minimum ratios
    ground, coupling = wide_figures(fitted(kit), MINIMUM_GROUND_AT_WIDE_SPACING, MINIMUM_COUPLING_AT_WIDE_SPACING,
                                    0.032, 0.16, 0.072)
    assert bus.ground_ff_per_um == pytest.approx(ground, rel=1e-6, abs=0)
    assert bus.coupling_ff_per_um == pytest.approx(coupling, rel=1e-6, abs=0)
    # 0.259 fF/um in the Design review of the irlpi plan, R24
    assert bus.ground_ff_per_um == pytest.approx(0.259, rel=0.05, abs=0)


@pytest.mark.parametrize("spacing", [0.071, 0.05])
def test_wide_bus_spacing_refused(kit, spacing):
    with pytest.raises(InputError) as caught:
        build_bus(kit, width_um=0.16, spacing_um=spacing)
    assert "--spacing: M7 spacing" in str(caught.value)
    assert "minimum 0.072 um" in str(caught.value)
    assert caught.value.path == str(kit.tech_lef)


def test_narrow_bus_spacing_refused(kit):
    with pytest.raises(InputError) as caught:
        build_bus(kit, spacing_um=0.031)
    assert "minimum 0.032 um" in str(caught.value)


@pytest.mark.parametrize("width", [0.064, 0.1, 0.02])
def test_width_off_table_refused(kit, width):
    with pytest.raises(InputError) as caught:
        build_bus(kit, width_um=width)
    assert f"--width: M7 width {width:g} um" in str(caught.value)
    assert "LEF58_WIDTHTABLE" in str(caught.value)


def test_keep_pitch(kit):
    bus = build_bus(kit, width_um=0.032, keep_pitch_of_um=0.16)
    assert bus.spacing_um == pytest.approx(0.2, abs=1e-12)
    assert bus.pitch_um == pytest.approx(0.232, abs=1e-12)
    assert bus.resistance_ohm_per_um == pytest.approx(SETRC_OHM_PER_UM, rel=1e-6, abs=0)

    # past 0.144 um the rules fold the coupling into ground; tests/test_wire_capacitance.py
    # works the restored figures by hand
    assert bus.coupling_ff_per_um > 0


def test_keep_pitch_refusals(kit):
    with pytest.raises(IrlpiError) as caught:
        build_bus(kit, spacing_um=0.2, keep_pitch_of_um=0.16)
    assert "not both" in str(caught.value)

    # a narrower baseline leaves less than the table's spacing for the wide wire
    with pytest.raises(InputError) as caught:
        build_bus(kit, width_um=0.16, keep_pitch_of_um=0.032)
    assert "--keep-pitch-of: M7 spacing" in str(caught.value)
    assert "minimum 0.072 um" in str(caught.value)

    with pytest.raises(InputError) as caught:
        build_bus(kit, keep_pitch_of_um=0.1)
    assert "--keep-pitch-of: M7 width 0.1 um" in str(caught.value)
