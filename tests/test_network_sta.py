import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from irlpi.bus.ladder import ladder_totals
from irlpi.char.cells import select
from irlpi.errors import InputError, IrlpiError
from irlpi.kit.liberty_header import read_header
from irlpi.reduce.network import read_record, record_bus
from irlpi.reduce.opensta import (NET_CALCULATORS, clock_transition, net_figures, run_opensta, run_sta,
                                  side_cases, write_inputs)
from irlpi.reduce.spef import net_pins, victim_spef

CASES = Path(__file__).parent / "cases" / "network"
LIBRARY = Path(__file__).parent.parent / "lib" / "tt"
THREE_WIRES = CASES / "three_wires.json"


@pytest.fixture(scope="module")
def record():
    return read_record(THREE_WIRES)


@pytest.fixture(scope="module")
def kit_header(kit):
    return read_header(kit.liberty("tt"))


def spef_totals(text):
    """Resistance and capacitance summed over the *RES and *CAP sections, and the *D_NET total."""
    section = None
    totals = {"*CAP": 0.0, "*RES": 0.0}
    declared = None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("//"):
            continue
        if words[0] == "*D_NET":
            declared = float(words[2])
        if words[0].startswith("*"):
            section = words[0]
            continue
        if section in totals:
            totals[section] += float(words[-1])
    return totals["*RES"], totals["*CAP"] * 1e-15, declared * 1e-15


def fake_sta(folder, body):
    path = folder / "sta"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


# SPEF

@pytest.mark.parametrize("miller", [1.0, 2.0])
def test_spef_totals_equal_the_ladder_totals(record, cells, miller):
    text = victim_spef(record, net_pins(record, cells), miller=miller)
    resistance, capacitance, declared = spef_totals(text)
    totals = ladder_totals(record_bus(record))
    assert resistance == pytest.approx(totals["resistance_ohm"], rel=1e-8, abs=0)
    assert capacitance == pytest.approx(totals["ground_f"] + 2 * miller * totals["coupling_f"], rel=1e-8, abs=0)
    assert declared == pytest.approx(capacitance, rel=1e-8, abs=0)
    # 4 sections: 5 capacitors and 4 resistors from the flop's QN to the inverter's A
    assert text.count("\n1 driver:QN ") == 2 and "receiver:A" in text.split("*RES")[1]


def test_spef_of_a_default_net(kit, cells):
    from irlpi.bus.geometry import build_bus

    bus = build_bus(kit)
    record = {"bus": bus.to_json(), "segments": 20, "victim_driver": "ICGx3_ASAP7_75t_R",
              "receiver": "INVx2_ASAP7_75t_R"}
    resistance, capacitance, _ = spef_totals(victim_spef(record, net_pins(record, cells)))
    assert resistance == pytest.approx(ladder_totals(bus)["resistance_ohm"], rel=1e-8, abs=0)
    assert capacitance == pytest.approx(ladder_totals(bus)["quiet_f"], rel=1e-8, abs=0)


def test_side_inputs_sensitise_the_clock_arc(record, cells):
    gate = dict(record, victim_driver="ICGx3_ASAP7_75t_R")
    icg = select(cells, ["ICGx3_ASAP7_75t_R"])[0]
    assert side_cases(icg, net_pins(gate, cells)) == {"ENA": 1, "SE": 0}
    # the flop's D differs between its rising and falling runs, and no Liberty arc depends on it
    flop = select(cells, ["DFFHQNx1_ASAP7_75t_R"])[0]
    assert side_cases(flop, net_pins(record, cells)) == {}


def test_clock_transition_in_library_terms(kit_header):
    library = read_header(LIBRARY / "INVx2_ASAP7_75t_R.lib")
    assert clock_transition(kit_header, library, "rise") == pytest.approx(20.0, rel=1e-6, abs=0)
    # the same 25 ps ramp read between 20 and 80 percent with a derate of 0.6
    other = dataclasses.replace(library, slew_lower_rise=20, slew_upper_rise=80, slew_derate=0.6)
    assert clock_transition(kit_header, other, "rise") == pytest.approx(25.0, rel=1e-6, abs=0)


# OpenSTA

def test_opensta_reads_the_spef_without_warning(record, kit_header, tmp_path):
    assert shutil.which("sta"), "sta is not on PATH"
    result = run_opensta(record, LIBRARY, tmp_path, kit_header)
    log = Path(result["log"]).read_text()
    assert not re.search(r"warning|error", log, re.IGNORECASE)
    assert result["wire_f"] == pytest.approx(25e-15, rel=1e-5, abs=0)
    for calculator in NET_CALCULATORS:
        for edge in ("rise", "fall"):
            figures = result["calculators"][calculator][edge]
            assert figures["reason"] == ""
            assert 0 < figures["driver_delay"] < figures["far_delay"] < 1e-9
            assert 0 < figures["driver_slew"] < 1e-9 and 0 < figures["far_slew"] < 1e-9
    # dmp_ceff_two_pole shares the dmp driver model, and gives a wire delay of its own only on a fresh SPEF
    for edge in ("rise", "fall"):
        elmore, two_pole = (result["calculators"][name][edge] for name in ("dmp_ceff_elmore", "dmp_ceff_two_pole"))
        assert two_pole["driver_delay"] == pytest.approx(elmore["driver_delay"], rel=1e-6, abs=0)
        assert two_pole["far_delay"] != pytest.approx(elmore["far_delay"], rel=1e-3, abs=0)


def test_spef_pin_that_is_not_in_the_netlist_fails(record, kit_header, tmp_path):
    settings, total_ff, header, pins = write_inputs(record, LIBRARY, tmp_path, kit_header)
    spef = tmp_path / "bus.spef"
    spef.write_text(spef.read_text().replace("receiver:A", "receiver:Z"))
    text, log = run_sta(settings)
    with pytest.raises(IrlpiError, match="OpenSTA complained .*receiver:Z not found"):
        net_figures(text, log, total_ff, header, pins)


def test_missing_library_cell_fails(record, kit_header, tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    shutil.copy(LIBRARY / "INVx2_ASAP7_75t_R.lib", folder)
    with pytest.raises(InputError, match="library folder has no DFFHQNx1_ASAP7_75t_R.lib"):
        run_opensta(record, folder, tmp_path / "run", kit_header)


@pytest.mark.parametrize("body, timeout, words", [
    (None, 60, "is not on PATH"),
    ("kill -SEGV $$", 60, "was ended by signal 11"),
    ("exit 3", 60, "exited 3"),
    ("exec sleep 30", 1, "did not finish within 1 s"),
    ("echo irlpi done", 60, "no wire capacitance"),
    ("echo 'irlpi net'; echo ' Wire capacitance: 25'; echo 'irlpi done'", 60, "no path report for"),
])
def test_failed_opensta_run_fails_clearly(record, kit_header, tmp_path, body, timeout, words):
    program = str(tmp_path / "no-such-sta") if body is None else fake_sta(tmp_path, body)
    with pytest.raises(IrlpiError, match=re.escape(words)):
        run_opensta(record, LIBRARY, tmp_path / "run", kit_header, program=program, timeout_s=timeout)


# a path report of the three-wire net as OpenSTA prints it, with the far end's Incr and a failure to fill in
REPORT = """irlpi net
 Wire capacitance: 25
irlpi report {calculator} rise
            20.0000    0.0000    0.0000 ^ driver/CLK (DFFHQNx1_ASAP7_75t_R)
  26.1733  259.2662  157.1586  157.1586 ^ driver/QN (DFFHQNx1_ASAP7_75t_R)
           {far_slew}  {far_incr}  {far_time} ^ receiver/A (INVx2_ASAP7_75t_R)
irlpi report {calculator} fall
{failure}
irlpi done
"""


def parsed(record, kit_header, tmp_path, calculator="arnoldi", **fields):
    values = dict(calculator=calculator, far_slew="262.7202", far_incr="16.8493", far_time="174.0079",
                  failure="irlpi failed arnoldi fall: Error 2500: delay calculator arnoldi not found.") | fields
    _, total_ff, header, pins = write_inputs(record, LIBRARY, tmp_path, kit_header)
    return net_figures(REPORT.format(**values), tmp_path / "sta.log", 25.0, header, pins, (calculator,))


def test_failed_calculator_is_reported_with_its_reason(record, kit_header, tmp_path):
    figures = parsed(record, kit_header, tmp_path)["calculators"]["arnoldi"]
    assert figures["rise"]["reason"] == ""
    assert figures["rise"]["far_delay"] == pytest.approx(174.0079e-12, rel=1e-9, abs=0)
    assert figures["rise"]["far_slew"] == pytest.approx(262.7202e-12, rel=1e-9, abs=0)
    assert figures["fall"]["reason"] == "OpenSTA failed: Error 2500: delay calculator arnoldi not found."
    assert [figures["fall"][name] for name in ("driver_delay", "driver_slew", "far_delay", "far_slew")] == [None] * 4


def test_zero_wire_delay_is_no_far_end_figure(record, kit_header, tmp_path):
    figures = parsed(record, kit_header, tmp_path, far_slew="259.2662", far_incr="0.0000",
                     far_time="157.1586")["calculators"]["arnoldi"]["rise"]
    assert figures["reason"] == "no wire delay (0 to receiver/A)"
    assert figures["driver_delay"] == pytest.approx(157.1586e-12, rel=1e-9, abs=0)
    assert figures["far_delay"] is None and figures["far_slew"] is None
    # just past zero the far end counts
    figures = parsed(record, kit_header, tmp_path, far_incr="0.0001")["calculators"]["arnoldi"]["rise"]
    assert figures["reason"] == "" and figures["far_delay"] is not None


def test_path_on_the_wrong_edge_is_reported(record, kit_header, tmp_path):
    text = REPORT.replace("^ receiver/A", "v receiver/A")
    _, total_ff, header, pins = write_inputs(record, LIBRARY, tmp_path, kit_header)
    values = dict(calculator="arnoldi", far_slew="262.7202", far_incr="16.8493", far_time="174.0079", failure="")
    figures = net_figures(text.format(**values), tmp_path / "sta.log", 25.0, header, pins, ("arnoldi",))
    assert figures["calculators"]["arnoldi"]["rise"]["reason"] == "receiver/A moves v, not ^"
    assert figures["calculators"]["arnoldi"]["fall"]["reason"] == "the path report has no line for driver/CLK, " \
                                                                 "driver/QN, receiver/A"


def test_required_calculator_without_a_figure_fails(record, kit_header, tmp_path):
    body = REPORT.format(calculator="ccs_ceff", far_slew="262.7202", far_incr="16.8493", far_time="174.0079",
                         failure="irlpi failed ccs_ceff fall: Error 1: nokit")
    program = fake_sta(tmp_path, f"cat <<'END'\n{body}END")
    with pytest.raises(IrlpiError, match=r"OpenSTA ccs_ceff fall: OpenSTA failed: Error 1: nokit \(log "):
        run_opensta(record, LIBRARY, tmp_path / "run", kit_header, program=program, calculators=("ccs_ceff",),
                    required=("ccs_ceff",))
    result = run_opensta(record, LIBRARY, tmp_path / "run", kit_header, program=program, calculators=("ccs_ceff",),
                         required=())
    assert result["calculators"]["ccs_ceff"]["fall"]["reason"] == "OpenSTA failed: Error 1: nokit"
