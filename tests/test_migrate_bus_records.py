import importlib.util
import json
from pathlib import Path

import pytest

from irlpi.bus.geometry import build_bus
from irlpi.bus.record import UNITS, record_digest
from irlpi.errors import InputError
from irlpi.reduce.network import read_record

ROOT = Path(__file__).resolve().parent.parent
SECTION_FIELDS = ("thickness_um", "below_um", "above_um", "permittivity")

spec = importlib.util.spec_from_file_location("migrate_bus_records", ROOT / "tools" / "migrate_bus_records.py")
migrate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(migrate)

COMMITTED = [
    "tests/cases/reduce/ICGx3_ASAP7_75t_R_M7_500um_load16.json",
    "tests/cases/sweep/work/bus/ICGx1/bus.json",
    "tests/cases/sweep/work/bus/ICGx3/bus.json",
    "tests/cases/sweep/work/bus/ICGx3_load32/bus.json",
]
# hand-made network records, each with its own defect but for three_wires.json
HAND_MADE = ["three_wires.json", "even_wires.json", "return_sides.json", "short.json", "text_resistance.json"]
BUS_NOTE = "; bus entry rewritten by tools/migrate_bus_records.py"
CONVERTED = ("; quiet near_delay and near_slew converted from s to ps, units and digest set by "
             "tools/migrate_bus_records.py")
OLD_UNITS = {"delay": "ps", "far_delay": "ps", "far_slew": "ps", "glitch_peak": "V"}


def old_entry(bus):
    """A bus entry as the aspect-ratio model wrote it, with the same figures."""
    entry = {key: value for key, value in bus.to_json().items() if key not in SECTION_FIELDS}
    ground = entry["ground_ff_per_um"]
    entry.update(aspect_ratio=2.0, ground_ff_per_um_by_aspect_ratio={"1.5": ground, "2": ground, "2.5": ground})
    return entry


def old_record(bus):
    quiet = {"rise": {"delay": 510.2, "near_delay": 5.071686e-11, "near_slew": 3.9944998e-10, "far_slew": 1227.3},
             "fall": {"delay": 527.1, "near_delay": 4.078243e-11, "near_slew": 2.6713995e-10, "far_slew": 1153.1}}
    return {"bus": old_entry(bus), "corner": "tt", "generated_by": "irlpi 0.1.0: irlpi --work WORK bus --name a",
            "quiet": quiet, "totals": {"ground_f": 1.5e-14}, "run": "bus-tt-20261221T050000Z", "units": OLD_UNITS}


def write(folder, record, name="bus.json"):
    path = folder / name
    path.write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")
    return path


@pytest.fixture(scope="module")
def bus(kit):
    return build_bus(kit, length_um=500)


def test_old_record_gets_the_section_and_keeps_the_rest(kit, bus, tmp_path):
    record = old_record(bus)
    result = migrate.migrated(kit, record, tmp_path / "bus.json")
    assert result["bus"] == bus.to_json()
    assert "aspect_ratio" not in result["bus"]
    assert set(result) == set(record) | {"digest"}
    assert all(result[key] == record[key] for key in record if key not in ("bus", "generated_by", "quiet", "units"))
    assert result["generated_by"] == record["generated_by"] + BUS_NOTE + CONVERTED
    assert result["units"] == UNITS and result["digest"] == record_digest(result)

    # near figures in ps, divided as the reduction divided them; every other figure as it was
    for edge, figures in record["quiet"].items():
        assert result["quiet"][edge]["near_delay"] == figures["near_delay"] / 1e-12
        assert result["quiet"][edge]["near_slew"] == figures["near_slew"] / 1e-12
        assert {key: value for key, value in result["quiet"][edge].items() if not key.startswith("near")} == \
            {key: value for key, value in figures.items() if not key.startswith("near")}
    assert result["quiet"]["rise"]["near_delay"] == pytest.approx(50.71686, rel=1e-12, abs=0)

    # a second pass leaves it as it is
    assert migrate.migrated(kit, result, tmp_path / "bus.json") is result


def test_record_without_generated_by_gains_none(kit, bus, tmp_path):
    record = old_record(bus)
    del record["generated_by"]
    assert "generated_by" not in migrate.migrated(kit, record, tmp_path / "bus.json")


@pytest.mark.parametrize("value, refused", [(0.99e-6, False), (1.01e-6, True), (50.7, True), (0.0, True),
                                            (-5e-11, True), (None, True), ("5e-11", True)])
def test_near_figure_that_is_no_time_in_seconds_is_refused(kit, bus, tmp_path, value, refused):
    record = old_record(bus)
    record["quiet"]["fall"]["near_slew"] = value
    if not refused:
        assert migrate.migrated(kit, record, tmp_path / "bus.json")["quiet"]["fall"]["near_slew"] == value / 1e-12
        return
    with pytest.raises(InputError, match=f"quiet.fall.near_slew {value!r} is not a time in seconds"):
        migrate.migrated(kit, record, tmp_path / "bus.json")


def test_record_of_unknown_units_is_refused(kit, bus, tmp_path):
    record = old_record(bus)
    record["units"] = dict(OLD_UNITS, near_delay="ns")
    with pytest.raises(InputError, match="units .* are neither the old nor the present ones"):
        migrate.migrated(kit, record, tmp_path / "bus.json")


def test_edited_record_is_not_sealed_again(kit, bus, tmp_path):
    record = migrate.migrated(kit, old_record(bus), tmp_path / "bus.json")
    edited = dict(record, segments=3)
    with pytest.raises(InputError, match="digest does not match the record's content, .* not sealed again"):
        migrate.migrated(kit, edited, tmp_path / "bus.json")
    with pytest.raises(InputError, match="digest does not match"):
        migrate.migrated(kit, edited, tmp_path / "bus.json", keep_bus=True)


def test_record_holding_nan_is_refused(kit, bus, tmp_path):
    record = old_record(bus)
    record["quiet"]["rise"]["delay"] = float("nan")
    record["digest"] = "0"
    with pytest.raises(InputError, match="holds NaN or Infinity"):
        migrate.migrated(kit, record, tmp_path / "bus.json")


@pytest.mark.parametrize("name", ["resistance_ohm_per_um", "ground_ff_per_um", "coupling_ff_per_um",
                                  "setrc_capacitance_ff_per_um", "pitch_um"])
@pytest.mark.parametrize("factor, refused", [(1 + 2e-9, True), (1 - 2e-9, True), (1 + 0.5e-9, False),
                                             (1 - 0.5e-9, False)])
def test_figure_moved_past_the_limit_is_refused(kit, bus, tmp_path, name, factor, refused):
    record = old_record(bus)
    record["bus"][name] *= factor
    if not refused:
        assert migrate.migrated(kit, record, tmp_path / "bus.json")["bus"] == bus.to_json()
        return
    with pytest.raises(InputError, match=f"bus.{name} is .* but build_bus gives .* would no longer belong"):
        migrate.migrated(kit, record, tmp_path / "bus.json")


def test_wide_record_of_the_aspect_ratio_model_is_refused(kit, tmp_path):
    # the single-line ratio gave 0.107708 * 5.675 / 3.375 fF/um to the 0.16 um wire at 0.072 um
    record = old_record(build_bus(kit, width_um=0.16))
    record["bus"]["ground_ff_per_um"] = 0.107708 * 5.675 / 3.375
    with pytest.raises(InputError, match="bus.ground_ff_per_um is 0.1811"):
        migrate.migrated(kit, record, tmp_path / "bus.json")


@pytest.mark.parametrize("name, value, key", [
    ("victim", 3, "victim"), ("layer_number", 6, "layer_number"),
    # the context is an input, so the figures of another table give it away
    ("context", "M6/M9", "ground_ff_per_um")])
def test_other_field_that_differs_is_refused(kit, bus, tmp_path, name, value, key):
    record = old_record(bus)
    record["bus"][name] = value
    with pytest.raises(InputError, match=f"bus.{key} is "):
        migrate.migrated(kit, record, tmp_path / "bus.json")


def test_section_that_differs_is_refused(kit, bus, tmp_path):
    record = {"bus": bus.to_json()}
    record["bus"]["thickness_um"] *= 1 + 2e-9
    with pytest.raises(InputError, match="bus.thickness_um is "):
        migrate.migrated(kit, record, tmp_path / "bus.json")


@pytest.mark.parametrize("change, words", [
    (lambda entry: entry.pop("setrc_capacitance_ff_per_um"), "bus entry has no setrc_capacitance_ff_per_um"),
    (lambda entry: entry.update(height_um=0.064), "bus entry has height_um"),
    (lambda entry: entry.update(wires=True), "bus.wires True is not a whole number"),
    (lambda entry: entry.update(wires=9.0), "bus.wires 9.0 is not a whole number"),
    (lambda entry: entry.update(wires=4), "bus entry cannot be built again"),
])
def test_garbled_entry_is_refused(kit, bus, tmp_path, change, words):
    record = old_record(bus)
    change(record["bus"])
    with pytest.raises(InputError, match=words):
        migrate.migrated(kit, record, tmp_path / "bus.json")


def test_refused_file_is_left_alone(kit, bus, tmp_path, capsys):
    good = write(tmp_path, old_record(bus), "good.json")
    moved = old_record(bus)
    moved["bus"]["resistance_ohm_per_um"] = 12.5
    bad = write(tmp_path, moved, "bad.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"bus": {"layer": "M7", "layer_n')
    before = {path: path.read_text() for path in (bad, garbled)}

    assert migrate.main([str(good), str(bad), str(garbled)]) == 1
    assert json.loads(good.read_text())["bus"] == bus.to_json()
    assert all(path.read_text() == text for path, text in before.items())
    err = capsys.readouterr().err
    assert f"refused {bad}: bus.resistance_ohm_per_um is 12.5" in err
    assert f"refused {garbled}: cannot be read as a bus record" in err

    assert migrate.main([str(good)]) == 0
    assert "unchanged" in capsys.readouterr().out


@pytest.mark.parametrize("name", COMMITTED)
def test_committed_records_are_migrated(kit, name):
    path = ROOT / name
    text = path.read_text()
    record = json.loads(text)
    assert migrate.migrated(kit, record, path) == record
    assert json.dumps(record, indent=2, sort_keys=True) + "\n" == text
    assert BUS_NOTE in record["generated_by"]
    assert record["units"] == UNITS and record["digest"] == record_digest(record)
    if "quiet" in record:
        assert record["generated_by"].endswith(CONVERTED)
        assert all(10 < figures[key] < 1000 for figures in record["quiet"].values()
                   for key in ("near_delay", "near_slew"))
    else:
        assert record["generated_by"].endswith("; units and digest set by tools/migrate_bus_records.py")


@pytest.mark.parametrize("name", HAND_MADE)
def test_hand_made_records_keep_their_bus_and_carry_a_digest(name):
    path = ROOT / "tests" / "cases" / "network" / name
    text = path.read_text()
    record = json.loads(text)
    assert migrate.migrated(None, record, path, keep_bus=True) == record
    assert json.dumps(record, indent=2, sort_keys=True) + "\n" == text
    assert record["units"] == UNITS and record["digest"] == record_digest(record)
    if name == "three_wires.json":
        assert read_record(path)["bus"]["coupling_ff_per_um"] == 0.1


def test_hand_made_record_is_sealed_as_it_is(tmp_path):
    record = json.loads((ROOT / "tests" / "cases" / "network" / "three_wires.json").read_text())
    record.pop("digest")
    record.pop("units")
    result = migrate.migrated(None, record, tmp_path / "bus.json", keep_bus=True)
    assert {key: value for key, value in result.items() if key not in ("digest", "units")} == record


def test_present_record_with_its_digest_taken_out_is_not_sealed_again(kit, bus, tmp_path):
    # an edited record whose digest was deleted would otherwise be sealed afresh and swept
    record = migrate.migrated(kit, old_record(bus), tmp_path / "bus.json")
    edited = dict(record, segments=3)
    del edited["digest"]
    with pytest.raises(InputError, match="present format but has no digest, so it was edited"):
        migrate.migrated(kit, edited, tmp_path / "bus.json")
    path = write(tmp_path, edited)
    with pytest.raises(InputError, match="no digest though it is in the present format"):
        read_record(path)


def test_a_stored_section_that_agrees_is_kept_as_it_is(kit, bus, tmp_path):
    # the fit's last digits follow the BLAS thread count, so a record is not rewritten for them
    record = migrate.migrated(kit, old_record(bus), tmp_path / "bus.json")
    moved = json.loads(json.dumps(record))
    moved["bus"]["thickness_um"] *= 1 + 1e-12
    del moved["digest"]
    moved["digest"] = record_digest(moved)
    assert migrate.migrated(kit, moved, tmp_path / "bus.json") == moved
