import pytest

from irlpi.char.cells import Condition, leakage_states, when
from irlpi.char.circuit import circuit
from irlpi.char.leakage import (
    LEAKAGE_OPTIONS, Leakage, cell_leakage, leakage_powers, leakage_sweep, state_leakage, supplied_power)
from irlpi.errors import SimulationError
from irlpi.kit.netlist import prepare_cell
from irlpi.spice.runner import Point, Sweep


def test_supplied_power_by_hand():
    figures = {"current_vdd": -200e-12, "current_vCLK": 10e-12, "current_vstore": -20e-12}
    # vdd gives 140 pW, the clock source takes 7 pW back and the held node gives 14 pW
    assert supplied_power(figures, {"vdd": 0.7, "vCLK": 0.7, "vstore": 0.7}) == pytest.approx(147e-12, rel=1e-6, abs=0)


def test_mean_over_states():
    assert cell_leakage([Leakage("A", 100.0), Leakage("!A", 300.0)]) == 200.0
    with pytest.raises(SimulationError):
        cell_leakage([])


def test_every_state_is_named(cells):
    cell = cells["DFFHQNx1_ASAP7_75t_R"]
    names = [when(cell, state) for state in leakage_states(cell)]
    assert len(set(names)) == 8
    assert "CLK * !D * QN" in names and "!CLK * D * !QN" in names


def test_held_state_matches_a_free_operating_point(kit, corner, cells, subcircuits, engine, tmp_path):
    """The operating point that ngspice finds with nothing held must give the same power."""
    cell = cells["DFFHQNx1_ASAP7_75t_R"]
    ports = subcircuits[cell.name].ports
    held = tmp_path / "held.sp"
    held.write_text(prepare_cell(subcircuits, cell.name, kit.cell_netlist, (cell.storage,)))
    free = tmp_path / "free.sp"
    free.write_text(prepare_cell(subcircuits, cell.name, kit.cell_netlist))

    sweep = leakage_sweep(corner, cell, ports, held)
    engine.run([sweep])
    measured = {value.when: value.power for value in leakage_powers(sweep, cell, corner)}

    text = circuit(corner, cell, ports, free, "free operating point", options=LEAKAGE_OPTIONS)
    text = "\n".join(line for line in text.splitlines() if not line.startswith(".ic"))
    block = ("alterparam level_CLK={clock}\nalterparam level_D=0\nreset\nop\n"
             "let current_vdd = i(vdd)\nprint current_vdd\nlet current_vCLK = i(vCLK)\nprint current_vCLK\n"
             "let current_vD = i(vD)\nprint current_vD\nlet output = v(QN)\nprint output\n")
    names = ("current_vdd", "current_vCLK", "current_vD", "output")
    free_sweep = Sweep("free", text, [Point(clock, block.format(clock=clock), names) for clock in (0, 1)])
    engine.run([free_sweep])
    for index, clock in enumerate((0, 1)):
        figures = free_sweep.results[index]
        state = Condition({"CLK": clock, "D": 0}, 0 if figures["output"] > 0.35 else 1)
        power = supplied_power(figures, {"vdd": 0.7, "vCLK": 0.7 * clock, "vD": 0.0}) / 1e-12
        assert measured[when(cell, state)] == pytest.approx(power, rel=0.03, abs=0)


def test_state_leakage_is_read_by_its_when(cells):
    class Header:
        leakage_power_unit = 1e-12

    flop = cells["DFFHQNx1_ASAP7_75t_R"]
    lookup = state_leakage(flop, [Leakage("CLK * D * !QN", 146.0), Leakage("CLK * D * QN", 163.0)], Header)
    assert lookup({"CLK": 1, "D": 1}, 1) == pytest.approx(146e-12, rel=1e-6, abs=0)
    assert lookup({"CLK": 1, "D": 1}, 0) == pytest.approx(163e-12, rel=1e-6, abs=0)
    with pytest.raises(SimulationError, match="no leakage was measured in the state !CLK"):
        lookup({"CLK": 0, "D": 1}, 0)
