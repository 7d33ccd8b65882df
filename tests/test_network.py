import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from irlpi.bus.ladder import ladder_subcircuit
from irlpi.bus.record import record_digest, sealed
from irlpi.errors import InputError, IrlpiError, SimulationError
from irlpi.kit.netlist import read_subcircuits, write_prepared
from irlpi.reduce.holding import QUIET_RAIL, holding_resistance
from irlpi.reduce.network import (coupled_network, grounded_network, read_record, receiver_capacitance,
                                  record_bus)
from network_solver import current_response, edge_figures, low_frequency_capacitance, ramp_response

CASES = Path(__file__).parent / "cases" / "network"
LIBRARY = Path(__file__).parent.parent / "lib" / "tt"
THREE_WIRES = CASES / "three_wires.json"

# the comparison case: 3 wires of 100 um in 4 sections, victim wire 1
HOLDING_OHM = 2000.0
RECEIVER_F = 1.2e-15
DRIVER_OHM = 3000.0
RAMP_S = 20e-12
SAMPLE_TIMES = (50e-12, 100e-12, 200e-12, 400e-12)
# both solvers use the trapezoidal rule at about 0.1 ps, and ngspice prints 7 digits
TIMING_TOLERANCE = 1e-4
VOLTAGE_TOLERANCE = 1e-5

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


@pytest.fixture(scope="module")
def record():
    return read_record(THREE_WIRES)


@pytest.fixture(scope="module")
def coupled(record):
    return coupled_network(record, HOLDING_OHM, RECEIVER_F)


def run_ngspice(folder, lines):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    path = folder / "deck.sp"
    path.write_text("\n".join(lines) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


def network_deck(record, source, stop_s, from_rest=False):
    """The three-wire bus as ngspice reads it: the ladder subcircuit of the bus deck with its holders and loads.

    A victim driven by a current source alone has no DC operating point, so
    that run starts from rest.
    """
    bus = record_bus(record)
    lines = ["* three-wire bus against the numpy network", source]
    lines += [f"rhold{wire} n{wire} 0 {HOLDING_OHM}" for wire in (0, 2)]
    lines += [f"crcv{wire} f{wire} 0 {RECEIVER_F}" for wire in range(3)]
    lines += ["xbus n0 n1 n2 f0 f1 f2 0 bus", ladder_subcircuit(bus, record["segments"]).rstrip()]
    lines += [".option reltol=1e-6 abstol=1e-18 vntol=1e-9 chgtol=1e-20",
              f".tran 0.1p {stop_s:.6g} 0 0.1p" + (" uic" if from_rest else "")]
    for number, time in enumerate(SAMPLE_TIMES):
        lines.append(f".meas tran far{number} find v(f1) at={time:g}")
        lines.append(f".meas tran aggressor{number} find v(f0) at={time:g}")
    return lines


def assert_samples_match(response, spice):
    for number, time in enumerate(SAMPLE_TIMES):
        far = np.interp(time, response.times, response.voltages["f1"])
        aggressor = np.interp(time, response.times, response.voltages["f0"])
        assert far == pytest.approx(spice[f"far{number}"], abs=VOLTAGE_TOLERANCE)
        assert aggressor == pytest.approx(spice[f"aggressor{number}"], abs=VOLTAGE_TOLERANCE)


# numpy against ngspice

@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_ramp_response_matches_ngspice(record, coupled, tmp_path, direction):
    response = ramp_response(coupled, DRIVER_OHM, RAMP_S, direction, watch=("n1", "f1", "f0"))
    figures = edge_figures(response, "f1", direction, RAMP_S / 2)

    levels = "0 0 20p 1" if direction == "rise" else "0 1 20p 0"
    lower, upper = (0.1, 0.9) if direction == "rise" else (0.9, 0.1)
    lines = network_deck(record, f"vin in 0 pwl({levels})\nrdrive in n1 {DRIVER_OHM}", response.times[-1])
    lines += [f".meas tran delay trig v(in) val=0.5 {direction}=1 targ v(f1) val=0.5 {direction}=1",
              f".meas tran slew trig v(f1) val={lower} {direction}=1 targ v(f1) val={upper} {direction}=1"]
    spice = run_ngspice(tmp_path, lines)

    assert figures["delay"] == pytest.approx(spice["delay"], rel=TIMING_TOLERANCE, abs=0)
    assert figures["slew"] == pytest.approx(spice["slew"], rel=TIMING_TOLERANCE, abs=0)
    assert_samples_match(response, spice)


def test_current_response_matches_ngspice(record, coupled, tmp_path):
    response = current_response(coupled, [0, 20e-12, 60e-12], [0, 1e-3, 0], watch=("f1", "f0"))
    spice = run_ngspice(tmp_path, network_deck(record, "iin 0 n1 pwl(0 0 20p 1m 60p 0)", response.times[-1],
                                                  from_rest=True))
    assert_samples_match(response, spice)


# capacitance and charge

def test_low_frequency_capacitance_is_the_hand_sum(record, coupled):
    # 100 um x (0.05 fF/um ground + 2 x 0.1 fF/um coupling) + 1.2 fF receiver = 26.2 fF
    assert low_frequency_capacitance(coupled) == pytest.approx(26.2e-15, rel=1e-9, abs=0)
    assert low_frequency_capacitance(grounded_network(record, RECEIVER_F)) == pytest.approx(26.2e-15, rel=1e-9, abs=0)
    # at Miller 2 the coupling counts twice: 5 + 40 + 1.2 fF
    doubled = grounded_network(record, RECEIVER_F, miller=2.0)
    assert low_frequency_capacitance(doubled) == pytest.approx(46.2e-15, rel=1e-9, abs=0)


def test_current_pulse_leaves_charge_over_capacitance(coupled):
    # a triangle of 1 mA over 60 ps puts 30 fC on 26.2 fF
    response = current_response(coupled, [0, 20e-12, 60e-12], [0, 1e-3, 0], stop_s=2e-9)
    assert response.voltages["f1"][-1] == pytest.approx(30e-15 / 26.2e-15, rel=1e-6, abs=0)


def test_network_layout(record, coupled):
    assert coupled.names[0] == "n1" and coupled.names[coupled.far] == "f1"
    assert len(coupled.names) == 3 * 5
    assert np.allclose(coupled.conductance, coupled.conductance.T)
    assert np.allclose(coupled.capacitance, coupled.capacitance.T)
    # the holders are the only paths to ground
    grounded_rows = coupled.conductance.sum(axis=1)
    held = [coupled.index("n0"), coupled.index("n2")]
    assert grounded_rows[held] == pytest.approx([1 / HOLDING_OHM] * 2, rel=1e-12, abs=0)
    assert np.delete(grounded_rows, held) == pytest.approx(np.zeros(13), abs=1e-15)


def test_receiver_capacitance_from_the_library():
    # INVx2 pin A in lib/tt: rise 1.17335 fF, fall 1.17364 fF
    assert receiver_capacitance(LIBRARY, "INVx2_ASAP7_75t_R", "A", "rise") == pytest.approx(1.17335e-15, rel=1e-9, abs=0)
    assert receiver_capacitance(LIBRARY, "INVx2_ASAP7_75t_R", "A", "average") == pytest.approx(1.173495e-15, rel=1e-9, abs=0)


# holding resistance

@pytest.mark.spice
def test_holding_resistance_matches_small_signal_impedance(kit, corner, tmp_path):
    resistances = holding_resistance(kit, "tt", tmp_path / "work", "INVx1_ASAP7_75t_R")
    assert QUIET_RAIL == "low"
    assert 500 < resistances["low"] < 10000 and 500 < resistances["high"] < 10000

    # a second simulation: the AC impedance of the output at the low rail, input high
    folder = tmp_path / "ac"
    folder.mkdir()
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi}\n")
    netlist = write_prepared(folder / "INVx1.sp", read_subcircuits(kit.cell_netlist), "INVx1_ASAP7_75t_R",
                             kit.cell_netlist)
    vdd = corner.vdd
    spice = run_ngspice(folder, [
        "* INVx1 output impedance at the low rail",
        f'.include "{corner.models}"', f'.include "{netlist}"', f".temp {corner.temperature}",
        ".option klu", f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vin in 0 {vdd}",
        "xdut vss vdd in out INVx1_ASAP7_75t_R", "iprobe 0 out dc 0 ac 1",
        ".control", "ac lin 1 1k 1k", "let impedance = mag(v(out))", "print impedance", ".endc"])
    # the DC figure is a chord over the first 5 mV, the AC figure the slope at the rail
    assert resistances["low"] == pytest.approx(spice["impedance"], rel=0.01, abs=0)


@pytest.mark.spice
def test_holding_at_the_wrong_rail_fails(kit, tmp_path, monkeypatch):
    # input low with the output forced to VSS: the PMOS pulls against the source
    monkeypatch.setattr("irlpi.reduce.holding.RAILS", {"low": 0, "high": 1})
    with pytest.raises(SimulationError, match="does not hold that rail"):
        holding_resistance(kit, "tt", tmp_path / "work", "INVx1_ASAP7_75t_R")


# refused records

@pytest.mark.parametrize("name, words", [
    ("missing.json", "not found"),
    ("garbled.json", "cannot be read as a bus record"),
    ("short.json", "has no segments, receiver"),
    ("even_wires.json", "4 wires"),
    ("text_resistance.json", "resistance_ohm_per_um '12.5' is not a positive number"),
    ("return_sides.json", "no return conductor"),
])
def test_bad_record_fails_clearly(name, words):
    with pytest.raises(InputError, match=re.escape(words)) as error:
        read_record(CASES / name)
    assert name in str(error.value)


@pytest.mark.parametrize("name, repair", [
    ("short.json", lambda record: record.update(segments=4, receiver="INVx2_ASAP7_75t_R")),
    ("even_wires.json", lambda record: record["bus"].update(wires=3)),
    ("text_resistance.json", lambda record: record["bus"].update(resistance_ohm_per_um=12.5)),
    ("return_sides.json", lambda record: record.update({"return": "none"})),
])
def test_bad_record_has_only_its_own_defect(tmp_path, name, repair):
    record = json.loads((CASES / name).read_text())
    repair(record)
    path = tmp_path / name
    path.write_text(json.dumps(sealed(record)))
    assert read_record(path) == json.loads(THREE_WIRES.read_text())


def test_garbled_record_is_a_cut_good_one():
    text = (CASES / "garbled.json").read_text()
    assert THREE_WIRES.read_text().startswith(text) and '"bus": {' in text


def edited_record(folder, change, seal=True):
    record = json.loads(THREE_WIRES.read_text())
    change(record["bus"])
    path = folder / "bus.json"
    path.write_text(json.dumps(sealed(record) if seal else record))
    return path


def set_field(name, value):
    return lambda bus: bus.__setitem__(name, value)


def old_section(bus):
    for name in ("thickness_um", "below_um", "above_um", "permittivity"):
        del bus[name]
    bus["aspect_ratio"] = 2.0
    bus["ground_ff_per_um_by_aspect_ratio"] = {"1.5": 0.05, "2": 0.05, "2.5": 0.05}


@pytest.mark.parametrize("change, words", [
    (old_section, "bus entry has no thickness_um, below_um, above_um, permittivity"),
    (lambda bus: bus.pop("permittivity"), "bus entry has no permittivity"),
    (set_field("thickness_um", 0.0), "bus.thickness_um 0.0 is not a positive number"),
    (set_field("thickness_um", "0.07"), "bus.thickness_um '0.07' is not a positive number"),
    (set_field("permittivity", -3.9), "bus.permittivity -3.9 is not a positive number"),
])
def test_bad_section_fails_clearly(tmp_path, change, words):
    path = edited_record(tmp_path, change)
    with pytest.raises(InputError, match=re.escape(words)) as error:
        read_record(path)
    assert error.value.path == path


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf")])
def test_non_finite_figure_is_named(tmp_path, value):
    # JSON has no NaN, so no digest covers one, and the figure is named before the digest is judged
    path = edited_record(tmp_path, set_field("permittivity", value), seal=False)
    with pytest.raises(InputError, match=re.escape(f"bus record bus.permittivity is {value!r}, not a finite")):
        read_record(path)


def rewritten(folder, change, seal=False):
    record = json.loads(THREE_WIRES.read_text())
    change(record)
    path = folder / "bus.json"
    path.write_text(json.dumps(sealed(record) if seal else record, indent=2, sort_keys=True) + "\n")
    return path


@pytest.mark.parametrize("change", [
    lambda record: record.update(segments=3),
    lambda record: record["bus"].update(length_um=400.0),
    lambda record: record.update(aggressor_driver="INVx2_ASAP7_75t_R"),
    lambda record: record.update(generated_by="by hand"),
])
def test_edited_record_is_refused_by_its_digest(tmp_path, change):
    path = rewritten(tmp_path, change)
    with pytest.raises(InputError, match="digest does not match its content, so the file was edited or is "
                                         "damaged") as error:
        read_record(path)
    assert str(error.value).startswith(f"{path}: ")
    assert read_record(rewritten(tmp_path, change, seal=True))


def test_one_changed_character_is_refused(tmp_path):
    path = rewritten(tmp_path, lambda record: None)
    text = path.read_text()
    assert read_record(path)
    path.write_text(text.replace('"segments": 4', '"segments": 5'))
    with pytest.raises(InputError, match="digest does not match"):
        read_record(path)
    path.write_text(text.replace('"digest": "', '"digest": "0', 1))
    with pytest.raises(InputError, match="digest does not match"):
        read_record(path)


def test_record_without_digest_or_with_old_units_is_refused(tmp_path):
    # with the present units a missing digest was taken out after irlpi bus wrote the record
    path = rewritten(tmp_path, lambda record: record.pop("digest"))
    with pytest.raises(InputError, match="bus record has no digest though it is in the present format"):
        read_record(path)
    path = rewritten(tmp_path, lambda record: (record.pop("digest"), record.pop("units")))
    with pytest.raises(InputError, match="bus record has no digest; .* tools/migrate_bus_records.py"):
        read_record(path)
    old = {"delay": "ps", "far_delay": "ps", "far_slew": "ps", "glitch_peak": "V"}
    path = rewritten(tmp_path, lambda record: record.update(units=old), seal=False)
    with pytest.raises(InputError, match="digest does not match"):
        read_record(path)
    # sealed again by hand, the old units still say near_delay and near_slew are not in ps
    record = json.loads(THREE_WIRES.read_text()) | {"units": old}
    record["digest"] = record_digest(record)
    path.write_text(json.dumps(record))
    with pytest.raises(InputError, match="bus record units are not those this irlpi writes"):
        read_record(path)


@pytest.mark.parametrize("key, value, words", [
    ("victim_driver", "NOCELL", "bus record victim_driver 'NOCELL' is not a cell of the cell table"),
    ("receiver", 7, "bus record receiver 7 is not a cell of the cell table"),
    ("segments", 161, "bus record segments 161 is not a whole number from 1 to 160"),
    ("segments", 0, "bus record segments 0 is not a whole number from 1 to 160"),
    ("segments", -3, "bus record segments -3 is not a whole number from 1 to 160"),
    ("segments", "ten", "bus record segments 'ten' is not a whole number from 1 to 160"),
    ("segments", 4.0, "bus record segments 4.0 is not a whole number from 1 to 160"),
])
def test_bad_field_is_named_with_the_file(tmp_path, key, value, words):
    path = rewritten(tmp_path, lambda record: record.update({key: value}), seal=True)
    with pytest.raises(InputError, match=re.escape(words)) as error:
        read_record(path)
    assert error.value.path == path


@pytest.mark.parametrize("segments", [1, 160])
def test_segment_count_at_either_limit_is_read(tmp_path, segments):
    path = rewritten(tmp_path, lambda record: record.update(segments=segments), seal=True)
    assert read_record(path)["segments"] == segments


def test_section_just_positive_is_read(tmp_path):
    path = edited_record(tmp_path, lambda bus: bus.update(thickness_um=1e-300, permittivity=1e-300))
    bus = record_bus(read_record(path))
    assert (bus.thickness_um, bus.permittivity) == (1e-300, 1e-300)


def test_open_side_is_read(tmp_path):
    path = edited_record(tmp_path, set_field("above_um", None))
    assert record_bus(read_record(path)).above_um is None


@pytest.mark.parametrize("name, value, words", [
    ("below_um", "garbled", "bus.below_um 'garbled' is not a positive number"),
    ("above_um", -0.06, "bus.above_um -0.06 is not a positive number"),
    ("below_um", 0.0, "bus.below_um 0.0 is not a positive number"),
])
def test_garbled_height_fails_clearly(tmp_path, name, value, words):
    path = edited_record(tmp_path, set_field(name, value))
    with pytest.raises(InputError, match=re.escape(words)):
        read_record(path)


@pytest.mark.parametrize("name", ["thickness_um", "permittivity"])
def test_missing_thickness_or_permittivity_is_refused(tmp_path, name):
    # only a bus without any fitted section, whose context's fit failed, may leave them out
    path = edited_record(tmp_path, set_field(name, None))
    with pytest.raises(InputError, match=f"bus.{name} None is not a positive number"):
        read_record(path)


def test_a_bus_without_any_section_is_read(tmp_path):
    edits = [set_field(name, None) for name in ("thickness_um", "below_um", "above_um", "permittivity")]

    def clear(record):
        for edit in edits:
            edit(record)
    path = edited_record(tmp_path, clear)
    assert record_bus(read_record(path)).thickness_um is None


def test_bad_solver_inputs(coupled):
    with pytest.raises(IrlpiError, match="driver resistance must be positive"):
        ramp_response(coupled, 0.0, RAMP_S)
    with pytest.raises(IrlpiError, match="DC path to ground"):
        current_response(grounded_network_with_driver(coupled), [0, 1e-12], [0, 1e-3])
    with pytest.raises(IrlpiError, match="holding resistance must be positive"):
        coupled_network(read_record(THREE_WIRES), 0.0, RECEIVER_F)


def grounded_network_with_driver(network):
    conductance = network.conductance.copy()
    conductance[0, 0] += 1e-3
    return type(network)(network.label, network.names, conductance, network.capacitance, network.far,
                         network.wire_ohm)
