import pytest

from irlpi.char.cells import Condition
from irlpi.char.circuit import START
from irlpi.char.delay import window
from irlpi.char.pins import CHARGE_STEP, PIN_LOAD, pin_power, pin_sweep
from irlpi.char.sequence import Sequence, Window, storing_levels
from irlpi.check.energy import _check_levels, arc_sequence, pin_sequence, sequence_sweep, window_energies
from irlpi.errors import InputError, SimulationError

VDD = 0.7


def test_storing_levels_pick_the_nearest_state(cells):
    scan = cells["SDFHx1_ASAP7_75t_R"]
    # SE low selects D, so only D changes to store a 1
    assert storing_levels(scan, {"SE": 0, "D": 0, "SI": 0}, ["SE", "D", "SI"], 1) == {"SE": 0, "D": 1, "SI": 0}
    # the free pin alone decides
    assert storing_levels(scan, {"CLK": 1, "SE": 1, "D": 0}, ["SI"], 1) == {"SI": 1}


def test_storing_levels_refuse_a_state_the_free_pins_cannot_reach(cells):
    gate = cells["ICGx1_ASAP7_75t_R"]
    # SE high stores a 1 whatever ENA does
    with pytest.raises(InputError, match="no level of ENA stores 0"):
        storing_levels(gate, {"CLK": 1, "SE": 1}, ["ENA"], 0)


def test_source_walks_every_edge(corner):
    sequence = Sequence(corner, {"A": 0}, None)
    sequence.move("A", 1, 10e-12, 100e-12)
    sequence.move("A", 1, 10e-12, 100e-12)
    sequence.move("A", 0, 10e-12, 100e-12)
    _, source = sequence.source("A", VDD)
    values = source.split("pwl(")[1].rstrip(")").split()
    times, levels = values[0::2], [float(value) for value in values[1::2]]
    assert times[:2] == ["0", f"{START * 1e12:.9g}p"]
    assert levels[:2] == [0.0, 0.0] and max(levels) == pytest.approx(VDD, rel=1e-6, abs=0) and levels[-1] == 0.0
    # a move to the level already held adds no edge
    assert len(sequence.edges["A"]) == 2


def test_flop_arc_sequence_clocks_then_switches_both_ways(corner, cells):
    cell = cells["DFFHQNx1_ASAP7_75t_R"]
    arc = cell.arcs[0]
    sequence = arc_sequence(corner, cell, arc, arc.rise[0], arc.fall[0], 20e-12, 1.44e-15)
    # D starts at the stored 1, the clock cycles, D falls, the clock rises (QN rises) and so on
    assert sequence.initial == {"CLK": 0, "D": 1}
    assert [edge[:3] for edge in sequence.edges["D"]] == [(sequence.edges["D"][0][0], 1, 0),
                                                          (sequence.edges["D"][1][0], 0, 1)]
    assert [(part.name, part.before, part.after, part.charges_load) for part in sequence.windows] == [
        ("rise", 0, 1, True), ("fall", 1, 0, False)]
    rise, fall = sequence.windows
    clock_rises = [edge[0] for edge in sequence.edges["CLK"] if edge[2] == 1]
    assert rise.start in clock_rises and fall.start in clock_rises and len(clock_rises) == 3


def test_clock_gate_arc_needs_no_return_edge(corner, cells):
    cell = cells["ICGx1_ASAP7_75t_R"]
    arc = cell.arcs[0]
    sequence = arc_sequence(corner, cell, arc, arc.rise[0], arc.fall[0], 20e-12, 1.44e-15)
    # the clocking cycle and the measured rise and fall of GCLK
    assert len(sequence.edges["CLK"]) == 4
    assert [part.edge for part in sequence.windows] == ["rise", "fall"]


def test_pin_sequence_measures_the_second_toggle(corner, cells):
    cell = cells["DFFHQNx1_ASAP7_75t_R"]
    sequence = pin_sequence(corner, cell, "D", Condition({"CLK": 1}, 1), 40e-12)
    # D starts high to store the 1, so the measured pair is a fall and then a rise
    assert sequence.initial["D"] == 1
    assert len(sequence.edges["D"]) == 4 and len(sequence.edges["CLK"]) == 2
    assert [part.edge for part in sequence.windows] == ["fall", "rise"]
    assert [part.start for part in sequence.windows] == [edge[0] for edge in sequence.edges["D"][2:]]
    assert all(part.before == part.after == 0 for part in sequence.windows)


def test_window_levels_just_inside_and_just_past():
    part = Window("rise", "rise", 0.0, 1e-9, True, 0, 1, {"A": 0}, None)
    inside = {"vstart": 0.0139, "vend": VDD - 0.0139}
    _check_levels(inside, part, VDD, "x")
    with pytest.raises(SimulationError, match="off its rail at the window's start"):
        _check_levels({"vstart": 0.0141, "vend": VDD}, part, VDD, "x")
    with pytest.raises(SimulationError, match="off its rail at the window's end"):
        _check_levels({"vstart": 0.0, "vend": VDD - 0.0141}, part, VDD, "x")


def test_missing_run_fails(corner, cells, subcircuits, prepared):
    cell = cells["DFFHQNx1_ASAP7_75t_R"]
    sequence = pin_sequence(corner, cell, "D", Condition({"CLK": 0}, 0), 20e-12)
    sweep = sequence_sweep(corner, cell, subcircuits[cell.name].ports, prepared[cell.name], "D", sequence,
                           PIN_LOAD, CHARGE_STEP)
    with pytest.raises(SimulationError, match="no result"):
        window_energies(sweep, corner, lambda levels, storage: 200e-12)


@pytest.mark.spice
def test_long_run_repeats_the_written_pin_energy(corner, cells, subcircuits, prepared, engine):
    """A second simulation: the long run's D edges against the characterisation's, both edges apart."""
    cell = cells["DFFHQNx1_ASAP7_75t_R"]
    ports = subcircuits[cell.name].ports
    condition = cell.side_states["D"][0]
    characterised = pin_sweep(corner, cell, ports, prepared[cell.name], "D", (20.0,))
    sequence = pin_sequence(corner, cell, "D", condition, 20e-12)
    long_run = sequence_sweep(corner, cell, ports, prepared[cell.name], "D", sequence, PIN_LOAD, CHARGE_STEP)
    engine.run([characterised, long_run])

    written = pin_power(characterised, cell, "D", corner, (20.0,), lambda levels, storage: 200e-12)[0]
    direct = window_energies(long_run, corner, lambda levels, storage: 200e-12)
    assert written.rise[0] == pytest.approx(direct["rise"], rel=0.01, abs=0)
    assert written.fall[0] == pytest.approx(direct["fall"], rel=0.01, abs=0)
    # the two edges differ by far more than the tolerance, so a swap shows
    assert abs(direct["fall"] - direct["rise"]) > 0.2 * direct["rise"]


@pytest.mark.spice
def test_long_run_arc_energy_leaves_the_load_out(corner, cells, subcircuits, prepared, engine):
    """Two loads 40.32 fF apart: the arc's internal energy stays while the load takes its CV2."""
    cell = cells["DFFHQNx1_ASAP7_75t_R"]
    arc = cell.arcs[0]
    sweeps = {}
    for load in (5.76e-15, 46.08e-15):
        sequence = arc_sequence(corner, cell, arc, arc.rise[0], arc.fall[0], 20e-12, load)
        sweeps[load] = sequence_sweep(corner, cell, subcircuits[cell.name].ports, prepared[cell.name], "arc",
                                      sequence, load, window(cell, 0.0, load)[1])
    engine.run(list(sweeps.values()))
    small, large = (window_energies(sweeps[load], corner, lambda levels, storage: 200e-12)
                    for load in (5.76e-15, 46.08e-15))
    supplied = {load: -sweeps[load].results[0]["supply0"] * VDD for load in sweeps}
    assert supplied[46.08e-15] - supplied[5.76e-15] == pytest.approx(40.32e-15 * VDD ** 2, rel=0.03, abs=0)
    assert 0.5 < small["rise"] < 2.0 and 0.5 < small["fall"] < 2.0
    assert large["rise"] == pytest.approx(small["rise"], rel=0.15, abs=0)
    assert large["fall"] == pytest.approx(small["fall"], rel=0.15, abs=0)


def test_transparent_storage_follows_its_pin(corner, cells):
    cell = cells["ICGx1_ASAP7_75t_R"]
    condition = Condition({"CLK": 0, "SE": 0}, "ENA")
    sequence = pin_sequence(corner, cell, "ENA", condition, 20e-12)
    assert [(part.edge, part.storage) for part in sequence.windows] == [("rise", 0), ("fall", 1)]
