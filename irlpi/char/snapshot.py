from irlpi.char.cells import TRANSPARENT, output_level
from irlpi.char.circuit import START, circuit
from irlpi.char.delay import (
    END_FRACTION, RAIL_FRACTION, edge_results, edge_start, edge_sweeps, follows_prior_edge, window)
from irlpi.char.logic import evaluate
from irlpi.char.sequence import SETUP_SLEW, Sequence, storing_levels
from irlpi.errors import InputError, SimulationError
from irlpi.spice.deck import alter, farads, fill, seconds
from irlpi.spice.runner import Point, Sweep

# settling after each edge of a clocked run, and its output load
DWELL = 200e-12
LOAD = 1.44e-15
# the grid point (ps, fF) at which a cell's delay runs from both starts are compared, and
# the difference beyond which its delay tables start from the clocked state
COMPARED_POINT = (40.0, 5.76)
AGREEMENT = 0.5


def clocked_sequence(corner, cell, start):
    """Real clock edges that store start.storage and leave the inputs at start's levels.

    The run begins from the opposite stored level, so the storing edge switches
    the cell as a real one does. A clock that ends at the transparent level of
    a latch or clock gate takes one opening edge; otherwise the clock closes the
    storage and returns.
    """
    levels = start.inputs
    clock = cell.clock
    final = levels[clock]
    data = [pin for pin in cell.inputs if pin != clock]
    opening = final == TRANSPARENT.get(cell.kind)
    if opening and evaluate(cell.data, levels) != start.storage:
        raise InputError(f"{cell.name}: {start.label} holds the open storage against its own data")
    fixed = {pin: levels[pin] for pin in data}
    storing = storing_levels(cell, fixed, data, start.storage)
    sequence = Sequence(corner, storing | {clock: 1 - final if opening else final}, 1 - start.storage)

    # storing edges
    if not opening:
        sequence.move(clock, 1 - final, SETUP_SLEW, DWELL)
    sequence.move(clock, final, SETUP_SLEW, DWELL)

    # data to the start's levels
    for pin in data:
        sequence.move(pin, levels[pin], SETUP_SLEW, DWELL)
    return sequence


def snapshot_sweep(corner, cell, ports, netlist, start):
    """The clocked run of one start, whose node voltages at its end are kept."""
    sequence = clocked_sequence(corner, cell, start)
    text = circuit(corner, cell, ports, netlist, f"clocked start {start.label}",
                   waveforms={pin: sequence.source for pin in cell.inputs})
    _, max_step = window(cell, 0.0, LOAD)
    parameters = {"load": farads(LOAD), "storage": sequence.stored(sequence.initial)}
    block = fill("snapshot", alter=alter(parameters), step=seconds(max_step / 2), stop=seconds(sequence.time),
                 max_step=seconds(max_step), pin=cell.outputs[0], start=seconds(START))
    point = Point(("clocked start", start.levels, start.storage), block, ("vstart", "vend"),
                  {"initial": dict(sequence.initial), "stop": sequence.time}, state=True)
    return Sweep(f"{cell.name} clocked start {start.label}", text, [point],
                 save=tuple(f"v({pin})" for pin in cell.inputs + cell.outputs))


def read_state(sweep, cell, start, vdd):
    """The node voltages of a clocked run, once its output and storage node show the stored level."""
    label = sweep.label
    if 0 not in sweep.results:
        raise SimulationError(f"{label}: no result")
    figures = sweep.results[0]
    point = sweep.points[0]
    before = output_level(cell, point.extra["initial"], 1 - start.storage)
    after = output_level(cell, start.inputs, start.storage)
    if abs(figures["vstart"] - before * vdd) > RAIL_FRACTION * vdd:
        raise SimulationError(f"{label}: output is {abs(figures['vstart'] - before * vdd) * 1e3:.3g} mV off "
                              f"its rail before the first edge; the state was not settled")
    if abs(figures["vend"] - after * vdd) > END_FRACTION * vdd:
        raise SimulationError(f"{label}: output ends {abs(figures['vend'] - after * vdd) * 1e3:.3g} mV off "
                              f"its rail; the clock edges did not store {start.storage}")

    # storage node level
    node = f"v(xdut.{cell.storage.lower()})"
    if node not in figures:
        raise InputError(f"{cell.name}: storage = {cell.storage} names no node of the cell's netlist")
    if abs(figures[node] - start.storage * vdd) > END_FRACTION * vdd:
        raise InputError(f"{cell.name}: storage node {cell.storage} sits at {figures[node]:.4g} V after the "
                         f"clock stored {start.storage}, so it is not the node that holds the stored level")

    output = cell.outputs[0].lower()
    state = {name[2:-1]: value for name, value in figures.items() if name.startswith("v(xdut.")}
    state[output] = figures[f"v({output})"]
    return state


def started_arcs(cell):
    """The arcs whose runs start from a set state, not after a prior edge of their related pin."""
    return [arc for arc in cell.arcs if cell.storage and not follows_prior_edge(cell, arc)]


def arc_starts(cell):
    """The start of every side state and edge of those arcs."""
    return list(dict.fromkeys(edge_start(arc, direction, condition) for arc in started_arcs(cell)
                              for direction, conditions in (("rise", arc.rise), ("fall", arc.fall))
                              for condition in conditions))


def start_comparison(corner, cell, ports, netlist, states):
    """Sweeps of every started arc at COMPARED_POINT from the DC start and from the clocked states:
    (arc, dc, clocked) each."""
    slew, load = COMPARED_POINT
    return [(arc, edge_sweeps(corner, cell, ports, netlist, arc, (slew,), (load,)),
             edge_sweeps(corner, cell, ports, netlist, arc, (slew,), (load,), states))
            for arc in started_arcs(cell)]


def start_differences(comparison, header):
    """One row for each arc, edge and side state: (arc, direction, state, delay and transition from the DC
    start, the same from the clocked state), in library time units."""
    rows = []
    for arc, dc, clocked in comparison:
        measured = {}
        for name, sweeps in (("dc", dc), ("clocked", clocked)):
            for point, _, delay, transition in edge_results(sweeps, header):
                direction, number, _, _ = point.value
                measured.setdefault((direction, number), {})[name] = (delay, transition)
        for (direction, number), figures in measured.items():
            rows.append((arc, direction, number) + figures["dc"] + figures["clocked"])
    return rows


def needs_clocked_start(rows):
    """True where a delay or transition moves by more than AGREEMENT between the starts."""
    return any(abs(clocked - dc) > AGREEMENT
               for _, _, _, dc_delay, dc_transition, delay, transition in rows
               for dc, clocked in ((dc_delay, delay), (dc_transition, transition)))


def compare_starts(engine, corner, cells, ports, netlists):
    """The clocked states and the start comparison rows of each cell with started arcs, by name.

    ports and netlists map each cell's name to its subcircuit ports and prepared netlist.
    """
    cells = [cell for cell in cells if started_arcs(cell)]
    runs = {cell.name: [(start, snapshot_sweep(corner, cell, ports[cell.name], netlists[cell.name], start))
                        for start in arc_starts(cell)] for cell in cells}
    engine.run([sweep for found in runs.values() for _, sweep in found])
    states = {cell.name: {start: read_state(sweep, cell, start, corner.vdd) for start, sweep in runs[cell.name]}
              for cell in cells}
    comparisons = {cell.name: start_comparison(corner, cell, ports[cell.name], netlists[cell.name],
                                               states[cell.name]) for cell in cells}
    engine.run([sweep for found in comparisons.values() for _, dc, clocked in found for sweep in dc + clocked])
    return {cell.name: (states[cell.name], start_differences(comparisons[cell.name], corner.header))
            for cell in cells}
