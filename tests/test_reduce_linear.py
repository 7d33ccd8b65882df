import dataclasses
import json
from pathlib import Path

import numpy as np
import pytest

from irlpi.bus.record import sealed
from irlpi.check.constraints import Bound
from irlpi.errors import IrlpiError, SimulationError
from irlpi.reduce import linear
from irlpi.reduce.driver import drive
from irlpi.reduce.linear import (AGREEMENT, compare, deck_rows, disagreements, drawn_current, edge_decks,
                                 edge_models, measured_figures, netlist, play_record, run_decks)
from irlpi.reduce.net import EDGES, PI_STOP, open_net, reduce_edge
from irlpi.reduce.network import Network
from irlpi.spice import runner
from irlpi.spice.runner import Engine

RECORD = Path(__file__).parent / "cases" / "network" / "three_wires.json"
LIBRARY = Path(__file__).parents[1] / "lib"
FAKE = Path(__file__).parent / "cases" / "engine" / "ngspice"
BOUND = Bound(5.0, 2.0)
# stand-in transistor figures in ps, as a bus record holds them
QUIET = {"rise": {"near_delay": 252.0, "near_slew": 805.0, "far_delay": 408.5, "far_slew": 970.1},
         "fall": {"near_delay": 205.5, "near_slew": 614.8, "far_delay": 353.3, "far_slew": 803.7}}
HOLDING = {"low": 2000.0, "high": 2700.0}


def write_record(folder):
    path = folder / "bus" / "three_wires" / "bus.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(sealed(json.loads(RECORD.read_text()) | {"quiet": QUIET, "run": "bus-tt-test"})))
    return path


@pytest.fixture(scope="module")
def net(kit, tmp_path_factory):
    path = write_record(tmp_path_factory.mktemp("record"))
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr("irlpi.reduce.net.holding_resistance", lambda *arguments: HOLDING)
        return open_net(kit, "tt", path, LIBRARY, tmp_path_factory.mktemp("holding"), 1)


@pytest.fixture(scope="module")
def played(net, kit, tmp_path_factory):
    decks = [deck for direction in EDGES for deck in edge_decks(net, direction)]
    engine = Engine(tmp_path_factory.mktemp("work"), kit.osdi, jobs=2, progress=False)
    return decks, run_decks(decks, engine, "three_wires")


def deck(decks, direction, name):
    return next(item for item in decks if item.direction == direction and item.name == name)


# a run on the three-wire case

def test_ngspice_agrees_with_numpy_on_every_deck_and_edge(net, played):
    decks, measured = played
    rows = deck_rows("three_wires", decks, measured, net.record, BOUND)
    assert len(rows) == 12
    assert {(row.edge, row.deck, row.figure) for row in rows} == {
        (direction, name, f"{where}_{key}_ps") for direction in EDGES
        for name, where in (("pi_current", "pin"), ("network_pin_wave", "far"), ("network_current", "pin"))
        for key in ("delay", "transition")}
    assert disagreements(rows) == [], [(row.edge, row.deck, row.figure, row.difference) for row in rows]


def test_numpy_figures_are_the_reductions(net, played):
    decks, _ = played
    for direction in EDGES:
        figures = reduce_edge(net, direction)["figures"]
        for item in decks:
            if item.direction != direction:
                continue
            for figure, value in item.numpy.items():
                assert value == pytest.approx(figures[item.method][figure], rel=1e-12, abs=0)


def test_rows_hold_the_transistor_figures_at_the_bound(net, played):
    decks, measured = played
    rows = {(row.edge, row.deck, row.figure): row for row in deck_rows("three_wires", decks, measured, net.record,
                                                                      BOUND)}
    pin = rows[("rise", "network_current", "pin_delay_ps")]
    assert pin.transistor == pytest.approx(252.0, rel=1e-12, abs=0)
    assert pin.limit == pytest.approx(12.6, rel=1e-12, abs=0)
    assert pin.error == pytest.approx(pin.ngspice - 252.0, rel=1e-12, abs=0)
    assert pin.passed is (abs(pin.error) <= 12.6) and pin.gate
    far = rows[("fall", "network_pin_wave", "far_transition_ps")]
    assert far.transistor == pytest.approx(803.7, rel=1e-12, abs=0) and far.gate
    assert not rows[("rise", "pi_current", "pin_delay_ps")].gate


@pytest.mark.parametrize("played_as, measured_on", [("rise", "fall"), ("fall", "rise")])
def test_a_swapped_edge_parts_from_numpy(net, played, played_as, measured_on):
    decks, measured = played
    swapped = []
    for item in decks:
        if item.direction != played_as:
            continue
        other = measured[decks.index(deck(decks, measured_on, item.name))]
        swapped += deck_rows("three_wires", [item], [other], net.record, BOUND)
    assert len(swapped) == 6 and disagreements(swapped) == swapped


def test_a_deck_measured_for_the_other_edge_fails(played, kit, tmp_path):
    decks, _ = played
    rise, fall = deck(decks, "rise", "network_current"), deck(decks, "fall", "network_current")
    engine = Engine(tmp_path / "work", kit.osdi, jobs=1, progress=False)
    with pytest.raises(SimulationError, match="measure"):
        run_decks([dataclasses.replace(rise, block=fall.block)], engine, "three_wires")


def test_a_doubled_current_parts_from_numpy(net, kit, tmp_path, monkeypatch):
    def doubled(*arguments):
        times, currents = drawn_current(*arguments)
        return times, 2 * currents

    monkeypatch.setattr(linear, "drawn_current", doubled)
    item = deck(edge_decks(net, "rise"), "rise", "network_current")
    engine = Engine(tmp_path / "work", kit.osdi, jobs=1, progress=False)
    rows = deck_rows("three_wires", [item], run_decks([item], engine, "three_wires"), net.record, BOUND)
    assert disagreements(rows) == rows
    delay = rows[0]
    assert delay.figure == "pin_delay_ps" and delay.ngspice < delay.numpy - 10 * delay.tolerance


# the current numpy drew

@pytest.mark.parametrize("direction", EDGES)
def test_drawn_current_is_the_sources_current_at_each_sample(net, direction):
    models = edge_models(net, direction)
    edge = models.edge
    cases = [(models.source, *models.pi.matrices(), (0, 1), PI_STOP),
             (models.driver, models.network.conductance, models.network.capacitance, (0,), None)]
    for source, conductance, capacitance, nodes, stop in cases:
        response = drive(source, conductance, capacitance, nodes=nodes, stop_level=stop)
        pin = edge.sign * (response.voltages[:, 0] - edge.start_rail)
        times, currents = drawn_current(source, response.times, pin, conductance, capacitance)
        passed = [point for point in source.breakpoints if response.times[0] < point <= response.times[-1]]
        assert len(times) == len(response.times) + len(passed)

        # at a breakpoint the later of the two entries is the source's own current
        kept = np.append(np.diff(times) > 2 * linear.JUMP, True)
        expected = [source.current_at(time, progress)[0] for time, progress in zip(response.times, pin)]
        assert np.max(np.abs(currents[kept] - expected)) < 1e-5 * np.max(expected)


# the netlist writer

NAMES = ("a", "b", "c")


def network(conductance, capacitance):
    return Network("test network", NAMES, np.array(conductance, dtype=float), np.array(capacitance, dtype=float),
                   2, 100.0)


def read_back(text):
    """Nodal matrices of a netlist of r and c elements between NAMES and rest."""
    matrices = {"r": np.zeros((3, 3)), "c": np.zeros((3, 3))}
    for line in text.splitlines():
        name, first, second, value = line.split()
        matrix = matrices[name[0]]
        value = 1 / float(value) if name[0] == "r" else float(value)
        ends = [NAMES.index(node) for node in (first, second) if node != "rest"]
        for end in ends:
            matrix[end, end] += value
        if len(ends) == 2:
            matrix[ends[0], ends[1]] -= value
            matrix[ends[1], ends[0]] -= value
    return matrices["r"], matrices["c"]


def test_netlist_gives_back_the_nodal_matrices():
    conductance = [[0.013, -0.01, -0.002], [-0.01, 0.0135, -0.0035], [-0.002, -0.0035, 0.0055]]
    capacitance = [[3e-15, -1e-15, 0.0], [-1e-15, 5e-15, -1.5e-15], [0.0, -1.5e-15, 2.5e-15]]
    text = netlist(network(conductance, capacitance))
    assert len(text.splitlines()) == 3 + 1 + 2 + 3
    read_conductance, read_capacitance = read_back(text)
    assert read_conductance == pytest.approx(np.array(conductance), rel=1e-11, abs=0)
    assert read_capacitance == pytest.approx(np.array(capacitance), rel=1e-11, abs=0)


@pytest.mark.parametrize("conductance, capacitance, message", [
    ([[0.01, 0.001, 0], [0.001, 0.01, -0.01], [0, -0.01, 0.01]], np.eye(3) * 1e-15, "negative r value"),
    ([[0.01, -0.011, 0], [-0.011, 0.021, -0.01], [0, -0.01, 0.01]], np.eye(3) * 1e-15, "negative row sum"),
    ([[0.01, -0.01, 0], [-0.01, 0.02, -0.01], [0, -0.01, 0.01]], np.diag([1e-15, 0, 1e-15]),
     "diagonal c entry of 0"),
    ([[0.01, -0.01, 0], [-0.009, 0.02, -0.01], [0, -0.01, 0.01]], np.eye(3) * 1e-15, "not symmetric"),
])
def test_netlist_refuses_a_network_that_is_not_a_passive_rc(conductance, capacitance, message):
    with pytest.raises(IrlpiError, match=message):
        netlist(network(conductance, capacitance))


# the agreement tolerance

@pytest.mark.parametrize("numpy_value, ngspice_value, agreed", [
    (100.0, 100.0499, True), (100.0, 100.0501, False), (100.0, 99.9501, True), (100.0, 99.9499, False),
    (1000.0, 1000.0999, True), (1000.0, 1000.1001, False), (1000.0, 999.9001, True), (1000.0, 999.8999, False),
])
def test_agreement_is_the_larger_of_its_share_and_its_time(played, numpy_value, ngspice_value, agreed):
    decks, _ = played
    row = compare("three_wires", decks[0], "pin_delay_ps", numpy_value, ngspice_value, 500.0, BOUND)
    assert AGREEMENT == Bound(0.01, 0.05)
    assert row.tolerance == pytest.approx(max(0.05, 1e-4 * numpy_value), rel=1e-12, abs=0)
    assert row.agreed is agreed


# failed and garbled runs

def fake_run(tmp_path, kit, item, lines, program=FAKE):
    engine = Engine(tmp_path / "work", kit.osdi, jobs=1, program=str(program), progress=False)
    block = "\n".join(f"* fake figure {line}" for line in lines)
    return run_decks([dataclasses.replace(item, block=block)], engine, "three_wires")


@pytest.mark.parametrize("lines, message", [
    (["tdelay = 2.1e-10", "tfirst = 1.0e-11", "tsecond = 7.7e-1O"], "tsecond = 7.7e-1O is not a number"),
    (["tdelay = 2.1e-10", "tfirst = 1.0e-11"], "no value printed for tsecond"),
    (["tdelay = 2.1e-10", "tfirst = 1.0e-11", "tsecond = nan"], "tsecond = nan"),
    (["Error: measure  tdelay  when(WHEN) : out of interval", "tfirst = 1.0e-11", "tsecond = 7.7e-10"],
     "out of interval"),
])
def test_a_garbled_log_fails(played, kit, tmp_path, lines, message):
    with pytest.raises(SimulationError, match=message):
        fake_run(tmp_path, kit, played[0][0], lines)


def test_a_failed_run_fails(played, kit, tmp_path):
    program = tmp_path / "ngspice"
    program.write_text("#!/bin/sh\nif [ \"$1\" = -v ]; then echo '** ngspice-45 : stand-in'; exit 0; fi\nexit 3\n")
    program.chmod(0o755)
    with pytest.raises(SimulationError, match="exited with status 3"):
        fake_run(tmp_path, kit, played[0][0], ["tdelay = 2.1e-10", "tfirst = 1.0e-11", "tsecond = 7.7e-10"],
                 program)


def test_the_stand_in_log_is_read_from_the_decks_origin(played, kit, tmp_path):
    item = played[0][0]
    figures, = fake_run(tmp_path, kit, item, ["tdelay = 2.1e-10", "tfirst = 1.0e-11", "tsecond = 7.7e-10"])
    assert figures["pin_delay_ps"] == pytest.approx((2.1e-10 + item.origin - item.reference) / 1e-12,
                                                    rel=1e-12, abs=0)
    assert figures["pin_transition_ps"] == pytest.approx(760.0 / item.derate, rel=1e-12, abs=0)


@pytest.mark.parametrize("values, message", [
    ({"tdelay": 2e-10, "tfirst": 3e-10, "tsecond": 3e-10}, "out of order"),
    ({"tdelay": 2e-10, "tfirst": 4e-10, "tsecond": 3e-10}, "out of order"),
    ({"tdelay": 2e-10, "tsecond": 3e-10}, "no value for tfirst"),
])
def test_crossings_out_of_order_or_missing_fail(played, values, message):
    with pytest.raises(SimulationError, match=message):
        measured_figures(played[0][0], values)


def test_a_missing_ngspice_fails(kit, tmp_path, monkeypatch):
    path = write_record(tmp_path)
    monkeypatch.setattr("irlpi.reduce.net.holding_resistance", lambda *arguments: HOLDING)
    monkeypatch.setattr(runner, "_versions", {})
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(IrlpiError, match="ngspice is not on PATH"):
        play_record(kit, "tt", path, LIBRARY, tmp_path / "work", 1)
