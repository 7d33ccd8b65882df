from dataclasses import dataclass

from irlpi.char.cells import Condition, Start, leakage_states, output_level, when
from irlpi.char.circuit import circuit, side_state
from irlpi.char.snapshot import read_state, snapshot_sweep
from irlpi.errors import SimulationError
from irlpi.spice.deck import alter, farads, fill
from irlpi.spice.runner import Point, Sweep

LEAKAGE_LOAD = 1.44e-15
RAIL_FRACTION = 0.1
# currents converge on 10 pA
LEAKAGE_OPTIONS = "abstol=1e-11"
# The parasitic resistors carry only leakage, so at their real values the
# supply's branch current is solver round-off. A hundred times the resistance
# resolves it and keeps their drop at microvolts.
RESISTANCE_SCALE = 100


@dataclass
class Leakage:
    when: str
    power: float


def state_start(state):
    return Start.of(state.inputs, state.storage)


def clocked_voltages(engine, corner, cells, ports, netlists):
    """The node voltages that real clock edges leave in each leakage state of each storage cell, by name.

    ports and netlists map each cell's name to its subcircuit ports and prepared netlist.
    """
    cells = [cell for cell in cells if cell.storage]
    runs = {cell.name: [snapshot_sweep(corner, cell, ports[cell.name], netlists[cell.name], state_start(state))
                        for state in leakage_states(cell)] for cell in cells}
    engine.run([sweep for found in runs.values() for sweep in found])
    return {cell.name: [read_state(sweep, cell, state_start(state), corner.vdd)
                        for sweep, state in zip(runs[cell.name], leakage_states(cell))] for cell in cells}


def leakage_sweeps(corner, cell, ports, netlist, voltages=None, solver="klu"):
    """A DC operating point of every state, with nothing held.

    A storage cell's nodes start from the voltages of the state's clocked run
    (voltages, in leakage_states order), because a latch that the clock does
    not open settles to either level from a neutral start.
    """
    states = leakage_states(cell)
    if cell.storage and (voltages is None or len(voltages) != len(states)):
        raise SimulationError(f"{cell.name}: leakage needs the clocked voltages of all {len(states)} states")
    sources = ["vdd"] + [f"v{pin}" for pin in cell.inputs]
    prints = [f"let current_{source} = i({source})\nprint current_{source}" for source in sources]
    prints.append(f"let output = v({cell.outputs[0]})\nprint output")
    names = tuple(f"current_{source}" for source in sources) + ("output",)
    if cell.storage:
        prints.append(f"let store = v(xdut.{cell.storage})\nprint store")
        names += ("store",)

    sweeps = []
    for index, state in enumerate(states):
        start = voltages[index] if cell.storage else None
        text = circuit(corner, cell, ports, netlist, "leakage", options=LEAKAGE_OPTIONS, state=start, guess=True,
                       solver=solver)
        parameters = {"load": farads(LEAKAGE_LOAD)}
        parameters.update(side_state(state))
        block = fill("leakage", alter=alter(parameters), prints="\n".join(prints))
        sweeps.append(Sweep(f"{cell.name} leakage in {when(cell, state)}", text, [Point(state, block, names)]))
    return sweeps


def source_levels(cell, state, vdd):
    levels = {"vdd": vdd}
    levels.update({f"v{pin}": state.inputs[pin] * vdd for pin in cell.inputs})
    return levels


def supplied_power(figures, levels):
    """Power delivered by every source; ngspice counts a source's current from + through it."""
    return -sum(level * figures[f"current_{source}"] for source, level in levels.items())


def state_power(sweep, cell, vdd):
    """The power of one leakage sweep's state in watts, once its output and stored level show that state."""
    label = sweep.label
    if 0 not in sweep.results:
        raise SimulationError(f"{label}: no result")
    figures = sweep.results[0]
    state = sweep.points[0].value
    expected = output_level(cell, state.inputs, state.storage) * vdd
    if abs(figures["output"] - expected) > RAIL_FRACTION * vdd:
        raise SimulationError(f"{label}: output at {figures['output']:.3g} V, not the state asked for")
    if cell.storage and abs(figures["store"] - state.storage * vdd) > RAIL_FRACTION * vdd:
        raise SimulationError(f"{label}: storage node {cell.storage} at {figures['store']:.3g} V, not the "
                              f"state asked for")
    power = supplied_power(figures, source_levels(cell, state, vdd))
    if power <= 0:
        raise SimulationError(f"{label}: the sources take power in ({power:.3g} W)")
    return power


def leakage_powers(sweeps, cell, corner):
    return [Leakage(when(cell, sweep.points[0].value), state_power(sweep, cell, corner.vdd)
                    / corner.header.leakage_power_unit) for sweep in sweeps]


def cell_leakage(values):
    """Mean over the states, each taken as equally likely."""
    if not values:
        raise SimulationError("no leakage state was measured")
    return sum(value.power for value in values) / len(values)


def state_leakage(cell, values, header):
    """A function of input levels and stored level that gives the state's DC leakage in watts."""
    powers = {value.when: value.power * header.leakage_power_unit for value in values}

    def lookup(levels, storage):
        text = when(cell, Condition(levels, storage))
        if text not in powers:
            raise SimulationError(f"{cell.name}: no leakage was measured in the state {text}")
        return powers[text]

    return lookup
