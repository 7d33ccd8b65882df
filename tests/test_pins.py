import pytest

from irlpi.char.cells import Condition
from irlpi.char.delay import worst
from irlpi.char.pins import average_capacitance, bias_sweep, charge_capacitance, pin_capacitance, pin_sweep
from irlpi.errors import SimulationError


def test_worst_takes_the_largest_in_either_order():
    assert worst([(0, 0.40), (1, 0.55)]) == (1, 0.55)
    assert worst([(1, 0.55), (0, 0.40)]) == (1, 0.55)


def test_worst_of_nothing_fails():
    with pytest.raises(SimulationError):
        worst([])


def test_charge_sign_follows_the_edge():
    assert charge_capacitance(-0.35e-15, "rise", 0.7, "x") == pytest.approx(0.5e-15, rel=1e-6, abs=0)
    assert charge_capacitance(0.35e-15, "fall", 0.7, "x") == pytest.approx(0.5e-15, rel=1e-6, abs=0)
    with pytest.raises(SimulationError, match="gave back charge"):
        charge_capacitance(0.35e-15, "rise", 0.7, "x")


def test_charge_over_swing_matches_small_signal(corner, cells, subcircuits, prepared, engine):
    cell = cells["DFFHQNx1_ASAP7_75t_R"]
    ports = subcircuits[cell.name].ports
    netlist = prepared[cell.name]
    transparent = Condition({"CLK": 0}, 0)
    assert cell.side_states["D"][0] == transparent

    # charge over swing of D with the master latch open
    sweep = pin_sweep(corner, cell, ports, netlist, "D", (20.0,))
    sweep.points = [point for point in sweep.points if point.value[1] == 0]
    engine.run([sweep])
    charge = pin_capacitance(sweep, cell, "D", corner)

    # mean small-signal capacitance over the same swing
    small = bias_sweep(corner, cell, ports, netlist, "D", transparent)
    engine.run([small])
    average = average_capacitance(small, corner)

    assert 0.3 < average < 1.0
    assert charge.rise == pytest.approx(average, rel=0.05, abs=0)
    assert charge.fall == pytest.approx(average, rel=0.05, abs=0)


def test_switching_output_is_not_a_quiet_state(corner, cells, subcircuits, prepared, engine):
    cell = cells["DFFHQNx1_ASAP7_75t_R"]
    sweep = pin_sweep(corner, cell, subcircuits[cell.name].ports, prepared[cell.name], "CLK", (20.0,))
    # the rising clock with D high and the slave at 0 stores a new value, so QN falls
    sweep.points = [point for point in sweep.points if point.value[:2] == ("rise", 1)]
    sweep.points[0].block = sweep.points[0].block.replace("alterparam storage=1", "alterparam storage=0")
    engine.run([sweep])
    with pytest.raises(SimulationError, match="the output switched"):
        pin_capacitance(sweep, cell, "CLK", corner)
