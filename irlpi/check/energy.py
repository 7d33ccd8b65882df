import itertools
from dataclasses import dataclass

from irlpi.char.cells import output_level
from irlpi.char.circuit import RAMP_POINTS, START, circuit, ramp, require_side_state
from irlpi.char.delay import END_FRACTION, SETTLE, edge_estimate, energy_unit, internal_energy, related_edge
from irlpi.char.logic import evaluate
from irlpi.char.pins import CHARGE_SETTLE, QUIET_FRACTION
from irlpi.errors import InputError, SimulationError
from irlpi.spice.deck import alter, farads, fill, seconds
from irlpi.spice.runner import Point, Sweep

# edges that only set a state (clocking, data moves) take this slew
SETUP_SLEW = 20e-12
REST_EDGES = 8
WINDOW_FIGURES = ("supply", "loaded", "vstart", "vend")


@dataclass
class Window:
    """One measured edge of a long run, the state it starts from and the output levels it must show."""
    name: str
    edge: str
    start: float
    end: float
    charges_load: bool
    before: int
    after: int
    levels: dict
    storage: int | None


class Sequence:
    """Every input's edges over one long run, and the windows that are measured."""

    def __init__(self, corner, levels, storage):
        self.corner = corner
        self.initial = dict(levels)
        self.levels = dict(levels)
        self.storage = storage
        self.time = START
        self.edges = {pin: [] for pin in levels}
        self.windows = []

    def move(self, pin, level, slew, dwell, measure=None, output=None, rest=0.0):
        """Drive pin to level with a straight ramp; a window named measure ends dwell after the ramp,
        and the next edge waits rest more."""
        if self.levels[pin] == level:
            return
        edge = "rise" if level else "fall"
        length = ramp(self.corner, slew, edge)
        self.edges[pin].append((self.time, self.levels[pin], level, length))
        end = self.time + length + dwell
        if measure:
            before, after = output
            self.windows.append(Window(measure, edge, self.time, end, after > before, before, after,
                                       dict(self.levels), self.stored(self.levels)))
        self.levels[pin] = level
        self.time = end + rest

    def stored(self, levels):
        """The stored level; a storage named by a pin follows that pin, as a transparent latch does."""
        if isinstance(self.storage, str):
            return levels[self.storage]
        return self.storage

    def source(self, pin, vdd):
        """A piecewise-linear source through every edge of pin, RAMP_POINTS pieces to a ramp."""
        points = [f"0 {vdd * self.initial[pin]:.6g}"]
        for start, before, after, length in self.edges[pin]:
            points.append(f"{seconds(start)} {vdd * before:.6g}")
            for step in range(1, RAMP_POINTS + 1):
                share = step / RAMP_POINTS
                points.append(f"{seconds(start + length * share)} {vdd * (before + (after - before) * share):.6g}")
        return {}, f"v{pin} {pin} 0 pwl({' '.join(points)})"


def storing_levels(cell, fixed, free, storage):
    """Levels of the free inputs under which the data function stores storage, nearest to fixed."""
    if storage not in (0, 1) or not cell.data:
        return {pin: fixed.get(pin, 0) for pin in free}
    best = None
    for levels in itertools.product((0, 1), repeat=len(free)):
        trial = dict(zip(free, levels))
        if evaluate(cell.data, fixed | trial) != storage:
            continue
        distance = sum(trial[pin] != fixed.get(pin, trial[pin]) for pin in free)
        if best is None or distance < best[0]:
            best = (distance, trial)
    if best is None:
        raise InputError(f"{cell.name}: no level of {', '.join(free)} stores {storage}")
    return best[1]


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

