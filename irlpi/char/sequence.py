import itertools
from dataclasses import dataclass

from irlpi.char.circuit import RAMP_POINTS, START, ramp
from irlpi.char.logic import evaluate
from irlpi.errors import InputError
from irlpi.spice.deck import seconds

# edges that only set a state (clocking, data moves) take this slew
SETUP_SLEW = 20e-12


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

    def place(self, pin, level, start, length):
        """An edge of pin at a set time, after the pin's own earlier edges; the run's time stays."""
        if self.edges[pin]:
            last, _, _, last_length = self.edges[pin][-1]
            if start < last + last_length:
                raise ValueError(f"an edge of {pin} at {start * 1e12:g} ps overlaps the one before it")
        self.edges[pin].append((start, self.levels[pin], level, length))
        self.levels[pin] = level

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
