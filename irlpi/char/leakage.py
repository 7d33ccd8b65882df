from dataclasses import dataclass

from irlpi.char.cells import Condition, leakage_states, output_level, when
from irlpi.char.circuit import circuit, side_state
from irlpi.errors import SimulationError
from irlpi.spice.deck import alter, farads, fill
from irlpi.spice.runner import Point, Sweep

LEAKAGE_LOAD = 1.44e-15
RAIL_FRACTION = 0.1
# currents converge on 10 pA: at 1 pA some SDFHx1 states found no operating
# point, and the DFFHQNx1 states moved by at most 2.2 percent between the two
LEAKAGE_OPTIONS = "abstol=1e-11"


@dataclass
class Leakage:
    when: str
    power: float


def leakage_sweep(corner, cell, ports, netlist):
    """A DC operating point for each state, with the storage node held by a source.

    A transient after an .ic does not serve here: floating nodes between two
    off devices keep settling for nanoseconds, and in trials the supply current
    still moved by 140 pA (two thirds of the leakage) after 19 ns.
    """
    text = circuit(corner, cell, ports, netlist, "leakage", held=True, options=LEAKAGE_OPTIONS)
    sources = ["vdd"] + [f"v{pin}" for pin in cell.inputs] + (["vstore"] if cell.storage else [])
    prints = [f"let current_{source} = i({source})\nprint current_{source}" for source in sources]
    prints.append(f"let output = v({cell.outputs[0]})\nprint output")
    names = tuple(f"current_{source}" for source in sources) + ("output",)
    points = []
    for state in leakage_states(cell):
        parameters = {"load": farads(LEAKAGE_LOAD)}
        parameters.update(side_state(state))
        block = fill("leakage", alter=alter(parameters), prints="\n".join(prints))
        points.append(Point(state, block, names))
    return Sweep(f"{cell.name} leakage", text, points)


def source_levels(cell, state, vdd):
    levels = {"vdd": vdd}
    levels.update({f"v{pin}": state.inputs[pin] * vdd for pin in cell.inputs})
    if cell.storage:
        levels["vstore"] = state.storage * vdd
    return levels


def supplied_power(figures, levels):
    """Power delivered by every source; ngspice counts a source's current from + through it."""
    return -sum(level * figures[f"current_{source}"] for source, level in levels.items())


def leakage_powers(sweep, cell, corner):
    header = corner.header
    values = []
    for index, point in enumerate(sweep.points):
        state = point.value
        label = f"{sweep.label} in {when(cell, state)}"
        if index not in sweep.results:
            raise SimulationError(f"{label}: no result")
        figures = sweep.results[index]
        expected = output_level(cell, state.inputs, state.storage) * corner.vdd
        if abs(figures["output"] - expected) > RAIL_FRACTION * corner.vdd:
            raise SimulationError(f"{label}: output at {figures['output']:.3g} V, not the state asked for")
        power = supplied_power(figures, source_levels(cell, state, corner.vdd))
        if power <= 0:
            raise SimulationError(f"{label}: the sources take power in ({power:.3g} W)")
        values.append(Leakage(when(cell, state), power / header.leakage_power_unit))
    return values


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
