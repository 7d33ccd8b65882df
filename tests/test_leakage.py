from types import SimpleNamespace

import pytest

from irlpi.char.cells import Condition, leakage_states, when
from irlpi.char.leakage import (
    RESISTANCE_SCALE, Leakage, cell_leakage, clocked_voltages, leakage_powers, leakage_sweeps, state_leakage,
    state_power, supplied_power)
from irlpi.check.leakage import RESISTANCE_SCALE as CHECK_SCALE
from irlpi.errors import SimulationError
from irlpi.kit.netlist import write_prepared
from irlpi.spice.runner import Point, Sweep

FLOP = "DFFHQNx1_ASAP7_75t_R"


def test_supplied_power_by_hand():
    figures = {"current_vdd": -200e-12, "current_vCLK": 10e-12, "current_vD": -20e-12}
    # vdd gives 140 pW, the clock source takes 7 pW back and D gives 14 pW
    assert supplied_power(figures, {"vdd": 0.7, "vCLK": 0.7, "vD": 0.7}) == pytest.approx(147e-12, rel=1e-6, abs=0)


def test_mean_over_states():
    assert cell_leakage([Leakage("A", 100.0), Leakage("!A", 300.0)]) == 200.0
    with pytest.raises(SimulationError):
        cell_leakage([])


def test_every_state_is_named(cells):
    cell = cells[FLOP]
    names = [when(cell, state) for state in leakage_states(cell)]
    assert len(set(names)) == 8
    assert "CLK * !D * QN" in names and "!CLK * D * !QN" in names


def solved(cell, state, output, store, vdd_current=-200e-12):
    """A leakage sweep of one state whose run gave these figures."""
    figures = {"current_vdd": vdd_current, "output": output, "store": store}
    figures.update({f"current_v{pin}": 0.0 for pin in cell.inputs})
    return Sweep("case", "", [Point(state, "", tuple(figures))], results={0: figures})


def test_state_power_takes_a_state_that_holds(cells):
    cell = cells[FLOP]
    state = Condition({"CLK": 0, "D": 0}, 1)
    # QN is the stored level's complement
    assert state_power(solved(cell, state, 0.0, 0.7), cell, 0.7) == pytest.approx(140e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("stored, output, store, part", [
    (1, 0.071, 0.7, "output at"), (1, 0.0, 0.629, "storage node"), (1, 0.7, 0.0, "output at"),
    (0, 0.629, 0.0, "output at"), (0, 0.7, 0.071, "storage node")])
def test_state_power_refuses_another_state(cells, stored, output, store, part):
    cell = cells[FLOP]
    state = Condition({"CLK": 0, "D": 0}, stored)
    with pytest.raises(SimulationError, match=part):
        state_power(solved(cell, state, output, store), cell, 0.7)


@pytest.mark.parametrize("stored, output, store", [(1, 0.069, 0.631), (0, 0.631, 0.069)])
def test_state_power_takes_levels_just_inside_the_rail_fraction(cells, stored, output, store):
    cell = cells[FLOP]
    assert state_power(solved(cell, Condition({"CLK": 0, "D": 0}, stored), output, store), cell, 0.7) > 0


def test_state_power_refuses_power_taken_in_and_a_missing_run(cells):
    cell = cells[FLOP]
    state = Condition({"CLK": 0, "D": 0}, 1)
    with pytest.raises(SimulationError, match="take power in"):
        state_power(solved(cell, state, 0.0, 0.7, vdd_current=1e-12), cell, 0.7)
    sweep = solved(cell, state, 0.0, 0.7)
    sweep.results = {}
    with pytest.raises(SimulationError, match="no result"):
        state_power(sweep, cell, 0.7)


@pytest.mark.parametrize("voltages", [None, [{}] * 7])
def test_storage_cell_needs_every_clocked_start(corner, cells, subcircuits, tmp_path, voltages):
    cell = cells[FLOP]
    with pytest.raises(SimulationError, match="all 8 states"):
        leakage_sweeps(corner, cell, subcircuits[FLOP].ports, tmp_path / "cell.sp", voltages)


def test_state_leakage_is_read_by_its_when(cells):
    flop = cells[FLOP]
    lookup = state_leakage(flop, [Leakage("CLK * D * !QN", 146.0), Leakage("CLK * D * QN", 163.0)],
                           SimpleNamespace(leakage_power_unit=1e-12))
    assert lookup({"CLK": 1, "D": 1}, 1) == pytest.approx(146e-12, rel=1e-6, abs=0)
    assert lookup({"CLK": 1, "D": 1}, 0) == pytest.approx(163e-12, rel=1e-6, abs=0)
    with pytest.raises(SimulationError, match="no leakage was measured in the state !CLK"):
        lookup({"CLK": 0, "D": 1}, 0)


def test_leakage_matches_a_second_solver_at_ten_times_the_scale(kit, corner, cells, subcircuits, engine, tmp_path):
    """Every DFFHQNx1 state as the characterisation measures it, against Sparse on resistors ten times larger."""
    cell = cells[FLOP]
    ports = {FLOP: subcircuits[FLOP].ports}
    real = write_prepared(tmp_path / "real.sp", subcircuits, FLOP, kit.cell_netlist)
    voltages = clocked_voltages(engine, corner, [cell], ports, {FLOP: real})[FLOP]
    measured, second = [
        leakage_sweeps(corner, cell, ports[FLOP], write_prepared(tmp_path / f"{scale}.sp", subcircuits, FLOP,
                                                                 kit.cell_netlist, scale), voltages, solver)
        for scale, solver in ((RESISTANCE_SCALE, "klu"), (CHECK_SCALE, "sparse"))]
    engine.run(measured + second)
    for value, other in zip(leakage_powers(measured, cell, corner), leakage_powers(second, cell, corner)):
        assert value.power == pytest.approx(other.power, rel=0.01, abs=0), value.when
    # the state the issue found 14 percent high on the real resistances
    worst = {value.when: value.power for value in leakage_powers(measured, cell, corner)}["!CLK * !D * QN"]
    assert 155 < worst < 172
