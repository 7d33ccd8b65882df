import dataclasses
import re
import shutil
import subprocess
from collections import defaultdict

import pytest

from irlpi.bus.geometry import build_bus
from irlpi.bus.ladder import ladder_subcircuit, ladder_totals, linear_deck, linear_far_end
from irlpi.errors import IrlpiError

# default bus by hand: setRC M7 12.5311 ohm/um; rcx M7 OVER 6 UNDER 8 rows at 0.024 and
# 0.048 um, a third of the way to 0.032, per-side fringe doubled, in fF per um
RESISTANCE_OHM = 12.5311 * 300
GROUND_F = 300 * 2 * (2.06289e-5 + (4.3084e-5 - 2.06289e-5) / 3) * 1000 * 1e-15
COUPLING_F = 300 * (1.2738e-4 + (6.05469e-5 - 1.2738e-4) / 3) * 1000 * 1e-15

# the comparison case
SEGMENTS = 20
DRIVER_OHM = 3000.0
RAMP_S = 20e-12
LOAD_F = 1e-15

MEASURE = re.compile(r"^(delay|slew)\s*=\s*(\S+)", re.MULTILINE)
WIRE = re.compile(r"[nfw](\d+)(?:_\d+)?")


@pytest.fixture(scope="module")
def bus(kit):
    return build_bus(kit)


def run_ngspice(folder, deck):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = dict(MEASURE.findall(done.stdout))
    assert "delay" in figures, done.stdout + done.stderr
    return {name: float(value) for name, value in figures.items()}


def elements(text):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "rc":
            assert len(words) == 4, line
            rows.append((words[0], words[1], words[2], float(words[3])))
    return rows


def wire_of(node):
    return int(WIRE.fullmatch(node).group(1))


# totals

def test_totals_by_hand(bus):
    totals = ladder_totals(bus)
    assert RESISTANCE_OHM == pytest.approx(3759.33, rel=1e-12, abs=0)
    assert totals["resistance_ohm"] == pytest.approx(RESISTANCE_OHM, rel=1e-9, abs=0)
    assert totals["ground_f"] == pytest.approx(GROUND_F, rel=1e-9, abs=0)
    assert totals["coupling_f"] == pytest.approx(COUPLING_F, rel=1e-9, abs=0)
    assert totals["quiet_f"] == pytest.approx(GROUND_F + 2 * COUPLING_F, rel=1e-9, abs=0)
    assert totals["quiet_f"] == pytest.approx(79.92974e-15, rel=1e-9, abs=0)


def test_totals_lone_wire(kit):
    totals = ladder_totals(build_bus(kit, aggressors=0))
    assert totals["quiet_f"] == pytest.approx(GROUND_F, rel=1e-9, abs=0)


# subcircuit

@pytest.mark.parametrize("segments", [1, 2, 20])
def test_subcircuit_sums(bus, segments):
    text = ladder_subcircuit(bus, segments)
    rows = elements(text)
    resistance = defaultdict(float)
    ground = defaultdict(float)
    coupling = defaultdict(float)
    victim = 0.0
    for name, first, second, value in rows:
        if name.startswith("r"):
            assert wire_of(first) == wire_of(second)
            resistance[wire_of(first)] += value
            continue
        if second == "gnd":
            ground[wire_of(first)] += value
        else:
            pair = tuple(sorted((wire_of(first), wire_of(second))))
            assert pair[1] - pair[0] == 1, name
            coupling[pair] += value
        if bus.victim in {wire_of(node) for node in (first, second) if node != "gnd"}:
            victim += value

    assert sorted(resistance) == sorted(ground) == list(range(9))
    assert sorted(coupling) == [(wire, wire + 1) for wire in range(8)]
    for wire in range(9):
        assert resistance[wire] == pytest.approx(RESISTANCE_OHM, rel=1e-9, abs=0)
        assert ground[wire] == pytest.approx(GROUND_F, rel=1e-9, abs=0)
    for pair in coupling:
        assert coupling[pair] == pytest.approx(COUPLING_F, rel=1e-9, abs=0)
    assert victim == pytest.approx(ladder_totals(bus)["quiet_f"], rel=1e-9, abs=0)

    capacitors = sum(value for name, _, _, value in rows if name.startswith("c"))
    assert capacitors == pytest.approx(9 * GROUND_F + 8 * COUPLING_F, rel=1e-9, abs=0)


def test_subcircuit_shape(bus):
    text = ladder_subcircuit(bus, SEGMENTS, name="m7bus")
    lines = text.splitlines()
    ports = [f"n{wire}" for wire in range(9)] + [f"f{wire}" for wire in range(9)] + ["gnd"]
    assert lines[0].split() == [".subckt", "m7bus"] + ports
    assert lines[-1] == ".ends m7bus"

    names = [row[0] for row in elements(text)]
    assert len(names) == len(set(names))
    assert max(len(name) for name in names) <= 8
    assert sum(name.startswith("r") for name in names) == 9 * SEGMENTS
    assert sum(name.startswith("cg") for name in names) == 9 * (SEGMENTS + 1)
    assert sum(name.startswith("cc") for name in names) == 8 * (SEGMENTS + 1)


def test_subcircuit_without_coupling(kit):
    # build_bus refuses zero coupling (design review R16), so the ladder writer is fed one directly
    bus = dataclasses.replace(build_bus(kit), coupling_ff_per_um=0.0)
    rows = elements(ladder_subcircuit(bus, 4))
    capacitors = [(name, value) for name, _, _, value in rows if name.startswith("c")]
    assert all(name.startswith("cg") for name, _ in capacitors)
    assert sum(value for _, value in capacitors) == pytest.approx(9 * ladder_totals(bus)["ground_f"], rel=1e-9, abs=0)


# linear far end

def test_elmore_of_pi_ladder(bus):
    # pi sections give the distributed line's elmore delay exactly
    wire = GROUND_F + 2 * 2 * COUPLING_F
    expected = DRIVER_OHM * (wire + LOAD_F) + RESISTANCE_OHM * (wire / 2 + LOAD_F)
    result = linear_far_end(bus, SEGMENTS, DRIVER_OHM, RAMP_S, LOAD_F, miller=2.0)
    assert result["elmore_s"] == pytest.approx(expected, rel=1e-9, abs=0)
    assert result["elmore_s"] == pytest.approx(704.508e-12, rel=1e-5, abs=0)


@pytest.mark.parametrize("miller", [1.0, 2.0, 0.0])
def test_linear_far_end_matches_ngspice(bus, tmp_path, miller):
    result = linear_far_end(bus, SEGMENTS, DRIVER_OHM, RAMP_S, LOAD_F, miller=miller)
    spice = run_ngspice(tmp_path, linear_deck(bus, SEGMENTS, DRIVER_OHM, RAMP_S, LOAD_F, miller=miller))
    assert result["delay_s"] == pytest.approx(spice["delay"], rel=5e-3, abs=0)
    assert result["slew_s"] == pytest.approx(spice["slew"], rel=5e-3, abs=0)


def test_default_case_values(bus):
    result = linear_far_end(bus, SEGMENTS, DRIVER_OHM, RAMP_S, LOAD_F)
    assert result["delay_s"] == pytest.approx(289.9e-12, rel=2e-3, abs=0)
    assert result["slew_s"] == pytest.approx(776.4e-12, rel=2e-3, abs=0)


def test_miller_two_against_hand_estimate(bus):
    # step-input 50 percent delay of a driven rc line: 0.69 Rd (Cw + CL) + 0.38 Rw Cw + 0.69 Rw CL,
    # with Cw = 300 um x (0.0562279 + 2 x 2 x 0.1051023) fF/um = 142.991 fF
    wire = 142.991e-15
    estimate = 0.69 * 3000 * (wire + 1e-15) + 0.38 * 3759.33 * wire + 0.69 * 3759.33 * 1e-15
    assert estimate == pytest.approx(504.93e-12, rel=1e-4, abs=0)

    # halving or doubling the coupling moves the delay by more than 40 percent
    result = linear_far_end(bus, SEGMENTS, DRIVER_OHM, RAMP_S, LOAD_F, miller=2.0)
    assert result["delay_s"] == pytest.approx(estimate, rel=0.05, abs=0)


def test_segment_convergence(bus):
    coarse = linear_far_end(bus, SEGMENTS, DRIVER_OHM, RAMP_S, LOAD_F)
    fine = linear_far_end(bus, 100, DRIVER_OHM, RAMP_S, LOAD_F)
    assert coarse["delay_s"] == pytest.approx(fine["delay_s"], rel=2e-3, abs=0)
    assert coarse["slew_s"] == pytest.approx(fine["slew_s"], rel=2e-3, abs=0)


def test_lone_wire_is_miller_zero(kit, bus):
    lone = linear_far_end(build_bus(kit, aggressors=0), SEGMENTS, DRIVER_OHM, RAMP_S, LOAD_F, miller=3.0)
    quiet = linear_far_end(bus, SEGMENTS, DRIVER_OHM, RAMP_S, LOAD_F, miller=0.0)
    assert lone["delay_s"] == pytest.approx(quiet["delay_s"], rel=1e-12, abs=0)


# subcircuit in ngspice

def bus_deck(bus, segments, stop_s, step_s):
    near = " ".join(f"n{wire}" for wire in range(bus.wires))
    far = " ".join(f"f{wire}" for wire in range(bus.wires))
    lines = [
        "* bus ladder, victim driven, aggressors held low",
        f"vin in 0 pwl(0 0 {RAMP_S} 1)",
        f"rdrive in n{bus.victim} {DRIVER_OHM}",
        f"cload f{bus.victim} 0 {LOAD_F}",
    ]
    lines += [f"rhold{wire} n{wire} 0 {DRIVER_OHM}" for wire in range(bus.wires) if wire != bus.victim]
    lines += [
        f"xbus {near} {far} 0 bus",
        ladder_subcircuit(bus, segments),
        f".tran {step_s} {stop_s} 0 {step_s}",
        f".meas tran delay trig v(in) val=0.5 rise=1 targ v(f{bus.victim}) val=0.5 rise=1",
        f".meas tran slew trig v(f{bus.victim}) val=0.1 rise=1 targ v(f{bus.victim}) val=0.9 rise=1",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_lone_wire_subcircuit_in_ngspice(kit, tmp_path):
    lone = build_bus(kit, aggressors=0)
    result = linear_far_end(lone, SEGMENTS, DRIVER_OHM, RAMP_S, LOAD_F)
    spice = run_ngspice(tmp_path, bus_deck(lone, SEGMENTS, result["stop_s"], result["step_s"]))
    assert result["delay_s"] == pytest.approx(spice["delay"], rel=5e-3, abs=0)
    assert result["slew_s"] == pytest.approx(spice["slew"], rel=5e-3, abs=0)


def test_held_aggressors_in_ngspice(bus, tmp_path):
    # held neighbours still move a little, so the victim lands between Miller 0 and 1
    alone = linear_far_end(bus, SEGMENTS, DRIVER_OHM, RAMP_S, LOAD_F, miller=0.0)
    quiet = linear_far_end(bus, SEGMENTS, DRIVER_OHM, RAMP_S, LOAD_F, miller=1.0)
    spice = run_ngspice(tmp_path, bus_deck(bus, SEGMENTS, quiet["stop_s"], quiet["step_s"]))
    assert alone["delay_s"] < spice["delay"] < quiet["delay_s"]
    assert spice["delay"] > 0.7 * quiet["delay_s"]


# refusals

@pytest.mark.parametrize(
    "change",
    [
        {"segments": 0},
        {"segments": 2.5},
        {"driver_ohm": 0.0},
        {"ramp_s": 0.0},
        {"load_f": -1e-15},
        {"miller": -1.0},
        {"stop_s": 100e-12},
        {"step_s": 0.0},
    ],
)
def test_linear_far_end_refusals(bus, change):
    arguments = {"segments": SEGMENTS, "driver_ohm": DRIVER_OHM, "ramp_s": RAMP_S, "load_f": LOAD_F}
    arguments.update(change)
    with pytest.raises(IrlpiError):
        linear_far_end(bus, **arguments)


def test_subcircuit_refuses_no_segments(bus):
    with pytest.raises(IrlpiError):
        ladder_subcircuit(bus, 0)
