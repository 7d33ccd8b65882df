from irlpi.char.cells import output_level
from irlpi.char.circuit import circuit, require_side_state
from irlpi.char.delay import END_FRACTION, SETTLE, edge_estimate, energy_unit, internal_energy, related_edge
from irlpi.char.pins import CHARGE_SETTLE, QUIET_FRACTION
from irlpi.char.sequence import SETUP_SLEW, Sequence, storing_levels
from irlpi.errors import SimulationError
from irlpi.spice.deck import alter, farads, fill, seconds
from irlpi.spice.runner import Point, Sweep

REST_EDGES = 8
WINDOW_FIGURES = ("supply", "loaded", "vstart", "vend")


def arc_sequence(corner, cell, arc, rise, fall, slew, load):
    """A clocking cycle of the related pin, then the output driven up and down through it.

    Each window is as long as the characterisation's, and every edge waits
    REST_EDGES more rough edge times before the next. On 368.64 fF an INVx1
    output was still 6 mV from its rail at the end of a window, and the
    remaining charge of the load counted in the next window.
    """
    dwell = SETTLE + 4 * edge_estimate(cell, load)
    rest = REST_EDGES * edge_estimate(cell, load)
    related = arc.related
    data = [pin for pin in cell.inputs if pin != related]
    first = 0 if related_edge(arc, "rise") == "rise" else 1
    levels = rise.inputs | storing_levels(cell, rise.inputs, data, rise.storage) | {related: first}
    sequence = Sequence(corner, levels, rise.storage)

    # clocking cycle
    sequence.move(related, 1 - first, SETUP_SLEW, dwell, rest=rest)
    sequence.move(related, first, SETUP_SLEW, dwell, rest=rest)

    # measured edges
    for direction, condition in (("rise", rise), ("fall", fall)):
        require_side_state(cell, condition, (related,))
        before = 0 if related_edge(arc, direction) == "rise" else 1
        sequence.move(related, before, SETUP_SLEW, dwell, rest=rest)
        for pin, level in condition.inputs.items():
            sequence.move(pin, level, SETUP_SLEW, dwell, rest=rest)
        output = (0, 1) if direction == "rise" else (1, 0)
        sequence.move(related, 1 - before, slew, dwell, measure=direction, output=output, rest=rest)
    return sequence


def pin_sequence(corner, cell, pin, condition, slew):
    """A clocking cycle into the side state, then the pin toggled twice; the second toggle is measured."""
    require_side_state(cell, condition, (pin,))
    start = storing_levels(cell, condition.inputs, [pin], condition.storage)[pin]
    sequence = Sequence(corner, condition.inputs | {pin: start}, condition.storage)
    clock = cell.clock
    if clock and clock != pin:
        level = condition.inputs[clock]
        sequence.move(clock, 1 - level, SETUP_SLEW, CHARGE_SETTLE)
        sequence.move(clock, level, SETUP_SLEW, CHARGE_SETTLE)
    quiet = output_level(cell, sequence.levels, condition.storage)
    for measured in (False, False, True, True):
        level = 1 - sequence.levels[pin]
        name = ("rise" if level else "fall") if measured else None
        sequence.move(pin, level, slew, CHARGE_SETTLE, measure=name, output=(quiet, quiet))
    return sequence


def sequence_sweep(corner, cell, ports, netlist, label, sequence, load, max_step):
    """One long run as a sweep of one point, with the figures of each window."""
    text = circuit(corner, cell, ports, netlist, label, waveforms={pin: sequence.source for pin in cell.inputs})
    output = cell.outputs[0]
    lines = []
    for number, part in enumerate(sequence.windows):
        end = part.end - max_step
        lines += [f"meas tran supply{number} integ i(vdd) from={seconds(part.start)} to={seconds(end)}",
                  f"meas tran loaded{number} integ i(vload) from={seconds(part.start)} to={seconds(end)}",
                  f"meas tran vstart{number} find v({output}) at={seconds(part.start)}",
                  f"meas tran vend{number} find v({output}) at={seconds(end)}"]
    parameters = {"load": farads(load)}
    if sequence.storage is not None:
        parameters["storage"] = sequence.stored(sequence.initial)
    block = fill("sequence", alter=alter(parameters), step=seconds(max_step / 2), stop=seconds(sequence.time),
                 max_step=seconds(max_step), measures="\n".join(lines))
    names = tuple(f"{name}{number}" for number in range(len(sequence.windows)) for name in WINDOW_FIGURES)
    point = Point(label, block, names, {"windows": sequence.windows, "max_step": max_step})
    return Sweep(f"{cell.name} {label}", text, [point], save=("i(vdd)", "i(vload)", f"v({output})"))


def window_energies(sweep, corner, leakage):
    """Internal energy of each measured window in library units, after its output levels are checked.

    The supply's energy is taken less the static leakage of the state the
    window starts in, leakage(levels, storage) in watts, and less the load's
    charge times the supply where the output rises.
    """
    if 0 not in sweep.results:
        raise SimulationError(f"{sweep.label}: no result")
    figures = sweep.results[0]
    point = sweep.points[0]
    vdd = corner.vdd
    energies = {}
    for number, part in enumerate(point.extra["windows"]):
        values = {name: figures[f"{name}{number}"] for name in WINDOW_FIGURES}
        _check_levels(values, part, vdd, f"{sweep.label} {part.name}")
        duration = part.end - point.extra["max_step"] - part.start
        energy = internal_energy(values, vdd, duration, part.charges_load, leakage(part.levels, part.storage))
        energies[part.name] = energy / energy_unit(corner.header)
    return energies


def _check_levels(values, part, vdd, label):
    for name, level in (("vstart", part.before), ("vend", part.after)):
        offset = abs(values[name] - level * vdd)
        if offset > END_FRACTION * vdd:
            raise SimulationError(f"{label}: output is {offset * 1e3:.3g} mV off its rail at the window's "
                                  f"{'start' if name == 'vstart' else 'end'}; the sequence did not set the state")
    if part.before == part.after and abs(values["vend"] - values["vstart"]) > QUIET_FRACTION * vdd:
        raise SimulationError(f"{label}: the output moved, so the side state is not a quiet one")

