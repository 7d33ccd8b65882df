import numpy as np

from irlpi.liberty.current import SWING_FRACTIONS
from irlpi.reduce.driver import Driver, interpolate_vector


class CeffSource(Driver):
    """The cell's output current at one input slew and one load, Ceff, as a source for any network.

    While the pin runs ahead of the Ceff run it takes the current that the Ceff
    run had at the same time, which the input ramp sets, brought down to nothing
    at the far rail past the last sample. Once it falls behind, it takes the
    current that the Ceff run had at the same voltage, which is the cell's
    resistive tail. A Ceff that is too large
    gives too much current late in the edge. One too small changes little once
    the input has settled, because the tail current depends on the voltage
    alone.
    """

    def __init__(self, vectors, edge, conventions, fractions=SWING_FRACTIONS):
        super().__init__(vectors, edge, conventions, fractions)
        self.time_bumps = _time_bumps(self.loads[0], self.levels, self.times[0], self.currents[0])

    @classmethod
    def at(cls, table, slew, ceff, conventions, fractions=SWING_FRACTIONS):
        """The source at a slew and Ceff of the table (library units), bilinear between its vectors."""
        return cls([interpolate_vector(table, slew, ceff)], conventions.edge(table.direction), conventions,
                   fractions)

    def current_at(self, time, progress, left=False):
        if progress < self.levels[0]:
            return self.rail_current(time, left), 0
        arrivals, currents = self.arrivals(progress)
        if time >= arrivals[0]:
            return float(currents[0]), -1
        # ahead past the last sample the time current falls to nothing at the far rail, and past it pulls back
        remaining = (self.edge.swing - progress) / (self.edge.swing - self.levels[-1])
        return self.timed_current(time, left) * min(remaining, 1.0), 1

    def timed_current(self, time, left=False):
        """Current of the Ceff run at a time: a straight line between its samples plus a parabola that gives
        each interval the charge that Ceff takes across it."""
        times = self.times[0]
        if time < times[0]:
            return self.rail_current(time, left)
        if time >= times[-1]:
            return float(self.currents[0, -1])
        index = min(int(np.searchsorted(times, time, side="right")) - 1, len(times) - 2)
        share = (time - times[index]) / (times[index + 1] - times[index])
        low, high = self.currents[0, index], self.currents[0, index + 1]
        return float(low * (1 - share) + high * share + 6 * self.time_bumps[index] * share * (1 - share))


def _time_bumps(load, levels, times, currents):
    """Height of the parabola over each interval, held where the current would fall below zero."""
    wanted = load * np.diff(levels) / np.diff(times)
    straight = (currents[:-1] + currents[1:]) / 2
    return np.maximum(wanted - straight, -straight / 1.5)
