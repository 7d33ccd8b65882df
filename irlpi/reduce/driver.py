import math
from bisect import bisect_left, bisect_right
from dataclasses import dataclass

import numpy as np

from irlpi.errors import InputError, IrlpiError
from irlpi.kit.liberty_header import read_header
from irlpi.liberty.current import SIGN, SWING_FRACTIONS, CurrentVector
from irlpi.liberty.reader import read_library

# the run ends once every node asked for has passed this share of the swing
STOP_LEVEL = 0.9
# the smallest regular step is this share of the lightest load's slew, and a
# step may move no node further than this share of the swing nor change the
# pin current by more than this share of it
STEPS_PER_EDGE = 400
MOVE_PER_STEP = 1 / 400
CHANGE_PER_STEP = 0.05
MAX_STEPS = 100_000
# pin solve, as a share of the swing and in tries
SOLVE_TOLERANCE = 1e-10
SOLVE_ITERATIONS = 200
# step ladder in halvings and doublings of the smallest regular step
FINEST_RUNG = -12
COARSEST_RUNG = 40


@dataclass(frozen=True)
class Conventions:
    """Units (seconds, farads and amperes per library unit), rails in volts and thresholds in percent."""
    time_unit: float
    capacitance_unit: float
    current_unit: float
    low_rail: float
    high_rail: float
    output_rise: float
    output_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float
    slew_derate: float

    def edge(self, direction):
        swing = self.high_rail - self.low_rail
        if direction == "rise":
            return Edge(direction, self.low_rail, swing, self.output_rise / 100,
                        self.lower_rise / 100, self.upper_rise / 100, self.slew_derate)
        if direction == "fall":
            return Edge(direction, self.high_rail, swing, 1 - self.output_fall / 100,
                        1 - self.upper_fall / 100, 1 - self.lower_fall / 100, self.slew_derate)
        raise IrlpiError(f"an edge is rise or fall, not {direction}")


@dataclass(frozen=True)
class Edge:
    """One output edge, with levels as shares of the swing counted from the rail it leaves."""
    direction: str
    start_rail: float
    swing: float
    delay_level: float
    lower_level: float
    upper_level: float
    slew_derate: float

    @property
    def sign(self):
        return SIGN[self.direction]


def read_conventions(library):
    """Units and thresholds of a written library, with the rails from voltage_map or else nom_voltage."""
    header = read_header(library.path)
    rails = {}
    for attribute in library.root.attributes:
        if attribute.name == "voltage_map" and isinstance(attribute.value, tuple) and len(attribute.value) == 2:
            try:
                rails[attribute.value[0]] = float(attribute.value[1])
            except ValueError:
                raise InputError(f"voltage_map ({', '.join(attribute.value)}) holds no number",
                                 library.path, attribute.line) from None
    high = rails.get("VDD", header.nominal_voltage) * header.voltage_unit
    low = rails.get("VSS", 0.0) * header.voltage_unit
    if not high > low:
        raise InputError(f"supply of {high:g} V is not above ground at {low:g} V", library.path)
    return Conventions(header.time_unit, header.capacitance_unit, header.current_unit, low, high,
                       header.output_threshold_rise, header.output_threshold_fall,
                       header.slew_lower_rise, header.slew_upper_rise, header.slew_lower_fall,
                       header.slew_upper_fall, header.slew_derate)


def interpolate_vector(table, slew, load):
    """The current vector at any slew and load of the grid, bilinear sample by sample.

    Sample k of every vector lies at the same share of the swing, so its time
    (from the vector's reference time) and its current are interpolated alike.
    """
    if slew in table.slews and load in table.loads:
        return table.vector(slew, load)
    row, slew_share = _bracket(table.slews, slew, "input slew")
    column, load_share = _bracket(table.loads, load, "load")
    corners = []
    for slew_index, slew_weight in ((row, 1 - slew_share), (row + 1, slew_share)):
        for load_index, load_weight in ((column, 1 - load_share), (column + 1, load_share)):
            vector = table.vector(table.slews[min(slew_index, len(table.slews) - 1)],
                                  table.loads[min(load_index, len(table.loads) - 1)])
            corners.append((slew_weight * load_weight, vector))
    counts = {len(vector.times) for _, vector in corners}
    if len(counts) > 1:
        raise IrlpiError(f"output_current_{table.direction} vectors around slew {slew:g} and load {load:g} "
                         f"hold {sorted(counts)} samples")

    reference = sum(weight * vector.reference_time for weight, vector in corners)
    offsets = sum(weight * (np.array(vector.times) - vector.reference_time) for weight, vector in corners)
    currents = sum(weight * np.array(vector.currents) for weight, vector in corners)
    return CurrentVector(slew, load, reference, tuple(float(time) for time in reference + offsets),
                         tuple(float(current) for current in currents))


def _bracket(index, value, axis):
    if not index[0] <= value <= index[-1]:
        raise IrlpiError(f"{axis} {value:g} lies outside the grid ({index[0]:g} to {index[-1]:g})")
    if len(index) == 1:
        return 0, 0.0
    position = min(bisect_right(index, value) - 1, len(index) - 2)
    low, high = index[position], index[position + 1]
    return position, (value - low) / (high - low)


class Driver:
    """The output current of one arc and edge at one input slew, a function of time and pin voltage.

    Every table load gives a trajectory of the pin. At the pin's voltage each
    load has an arrival time and a current, and the current is interpolated in
    time between the loads whose arrivals bracket the present time. Late in an
    edge the cell's current depends on the output voltage alone, and this form
    keeps that exactly. Interpolating at one time across the loads, which then
    sit at different voltages, gave transitions 6 to 8 percent long between
    grid loads (INVx1 against ngspice).

    A pin behind the heaviest load takes the heaviest load's current at its
    voltage. Ahead of the lightest load the current is extrapolated in time
    from the two lightest loads and held between zero and the lightest load's
    current. Holding that current instead left a lumped lightest load with no
    pull back onto its own trajectory, and a 2560 ps input came out 1.3 percent
    early.

    Between samples the reciprocal current is a straight line plus a parabola
    sized so that a lumped load reaches the next sample exactly on time. Below
    the first sample the current depends on time alone, as _rail describes.
    Above the last sample a load settles exponentially with the time constant
    of its last current, and past the far rail the lightest load's settling
    conductance pulls the pin back. Voltages are held as progress from the
    starting rail and currents as magnitudes, so a fall is handled like a rise.
    """

    def __init__(self, vectors, edge, conventions, fractions=SWING_FRACTIONS):
        vectors = sorted(vectors, key=lambda vector: vector.load)
        _check_family(vectors, fractions)
        self.edge = edge
        self.slew = vectors[0].slew
        self.reference_time = vectors[0].reference_time * conventions.time_unit
        self.loads = np.array([vector.load for vector in vectors]) * conventions.capacitance_unit
        self.levels = np.array(fractions) * edge.swing
        self.times = np.array([vector.times for vector in vectors]) * conventions.time_unit
        self.currents = np.array([vector.currents for vector in vectors]) * conventions.current_unit * edge.sign
        if np.any(self.currents <= 0):
            raise IrlpiError(f"a {edge.direction} current at slew {self.slew:g} has the wrong sign")

        self.bumps = _bumps(self.loads, self.levels, self.times, self.currents)
        self.conductances = self.currents[:, -1] / (edge.swing - self.levels[-1])
        self.tails = self.loads / self.conductances
        self.rail_times, self.rail_currents = _rail(self.loads, self.levels[0], self.times[:, 0], self.currents[:, 0])
        self.start_time = float(self.rail_times[0])
        # between samples a parabola can lift a current up to fourfold, which bounds the pin solve
        self.peak = 4 * float(max(self.currents.max(), self.rail_currents.max()))

        self.breakpoints = tuple(self.rail_times[1:])
        self.time_scale = float(np.interp(edge.upper_level * edge.swing, self.levels, self.times[0])
                                - np.interp(edge.lower_level * edge.swing, self.levels, self.times[0]))
        self.stop_level = max(STOP_LEVEL, edge.upper_level, edge.delay_level)

    @classmethod
    def from_table(cls, table, slew, conventions, fractions=SWING_FRACTIONS):
        """The driver at any slew of the table, from the interpolated vectors at every table load."""
        vectors = [interpolate_vector(table, slew, load) for load in table.loads]
        return cls(vectors, conventions.edge(table.direction), conventions, fractions)

    def arrivals(self, progress):
        """Arrival time (seconds) and current magnitude (amperes) of every load at a progress (volts)."""
        levels = self.levels
        swing = self.edge.swing
        if progress >= swing:
            return np.full(len(self.loads), math.inf), (swing - progress) * self.conductances
        if progress >= levels[-1]:
            remaining = (swing - progress) / (swing - levels[-1])
            return self.times[:, -1] - self.tails * math.log(remaining), self.currents[:, -1] * remaining

        index = min(bisect_right(levels, progress) - 1, len(levels) - 2)
        width = levels[index + 1] - levels[index]
        share = (progress - levels[index]) / width
        low = 1 / self.currents[:, index]
        high = 1 / self.currents[:, index + 1]
        bump = self.bumps[:, index]
        reciprocal = low * (1 - share) + high * share + 6 * bump * share * (1 - share)
        spent = low * (share - share ** 2 / 2) + high * share ** 2 / 2 + bump * (3 - 2 * share) * share ** 2
        return self.times[:, index] + width * self.loads * spent, 1 / reciprocal

    def current_at(self, time, progress, left=False):
        """Current magnitude and region at a progress.

        The region is 1 ahead of the lightest load, -1 behind the heaviest and 0
        between them or below the first sample.
        """
        if progress < self.levels[0]:
            return self.rail_current(time, left), 0
        arrivals, currents = self.arrivals(progress)
        order = np.argsort(arrivals, kind="stable")
        arrivals, currents = arrivals[order], currents[order]
        if time <= arrivals[0]:
            if len(arrivals) == 1 or not arrivals[1] > arrivals[0]:
                return float(currents[0]), 1
            slope = (currents[1] - currents[0]) / (arrivals[1] - arrivals[0])
            return float(min(max(currents[0] + slope * (time - arrivals[0]), 0.0), currents[0])), 1
        if time >= arrivals[-1]:
            return float(currents[-1]), -1
        return float(np.interp(time, arrivals, currents)), 0

    def rail_current(self, time, left=False):
        """Current magnitude below the first sample, which depends on time alone.

        With left set, a time on a step of the current gives the current just
        before it.
        """
        locate = bisect_left if left else bisect_right
        return float(self.rail_currents[locate(self.rail_times, time) - 1]) if time >= self.rail_times[0] else 0.0

    def current(self, time, voltage):
        """Output current in amperes at a time (seconds) and pin voltage (volts), positive into the load."""
        if time < self.start_time:
            return 0.0
        progress = self.edge.sign * (voltage - self.edge.start_rail)
        return self.edge.sign * self.current_at(time, progress)[0]

    def solve(self, time, offset, gain, left=False):
        """Progress, current and region at a time where progress = offset + gain * current(progress).

        The root is bracketed between the offset (or the far rail below it) and
        the offset plus the gain times the largest current of the family, and
        found by the Illinois method. At a step in the current (at the first
        sample) the root lies on the step, and the current is the one the
        equation gives there.
        """
        if gain == 0:
            return (offset, *self.current_at(time, offset, left))
        tolerance = SOLVE_TOLERANCE * self.edge.swing

        def residual(progress):
            return progress - offset - gain * self.current_at(time, progress, left)[0]

        low, high = min(offset, self.edge.swing), offset + gain * self.peak
        low_value, high_value = residual(low), residual(high)
        side = 0
        for _ in range(SOLVE_ITERATIONS):
            if high_value <= 0 or high - low <= tolerance:
                middle = high
                break
            if low_value >= 0:
                middle = low
                break
            middle = (low * high_value - high * low_value) / (high_value - low_value)
            value = residual(middle)
            if abs(value) <= tolerance:
                break
            if value < 0:
                low, low_value = middle, value
                high_value = high_value / 2 if side < 0 else high_value
                side = -1
            else:
                high, high_value = middle, value
                low_value = low_value / 2 if side > 0 else low_value
                side = 1
        else:
            raise IrlpiError(f"the driver step at {time:.6g} s did not converge in {SOLVE_ITERATIONS} tries")
        return middle, (middle - offset) / gain, self.current_at(time, middle, left)[1]


def _rail(loads, level, firsts, currents):
    """Times and steady currents of the current below the first sample.

    The charge of each load at the first sample level is taken to have flowed
    by the time of its first sample, whatever the load, so a lumped grid load
    reaches its first sample on time. The current starts at the lightest load's
    first current early enough to carry its charge, is steady between first
    samples and holds the heaviest load's first current after them. Loads whose
    first samples are out of load order have their charge raised to the
    largest charge before them.
    """
    order = np.argsort(firsts, kind="stable")
    charges = np.maximum.accumulate(loads[order] * level)
    times = np.concatenate([[firsts[order][0] - charges[0] / currents[order][0]], firsts[order]])
    charges = np.concatenate([[0.0], charges])
    widths = np.diff(times)
    with np.errstate(divide="ignore", invalid="ignore"):
        steady = np.where(widths > 0, np.diff(charges) / widths, 0.0)
    return times, np.append(steady, currents[order][-1])


def _bumps(loads, levels, times, currents):
    """Height of the parabola added to the straight reciprocal current between samples, so that a lumped
    load takes exactly the sampled time from one sample to the next.

    A straight line misses that time by up to several percent where the current
    bends (a slow input into a light load). The height is held above minus half
    the smaller reciprocal, so that the current stays positive.
    """
    reciprocals = 1 / currents
    wanted = np.diff(times, axis=1) / (loads[:, None] * np.diff(levels)[None, :])
    bumps = wanted - (reciprocals[:, :-1] + reciprocals[:, 1:]) / 2
    return np.maximum(bumps, -np.minimum(reciprocals[:, :-1], reciprocals[:, 1:]) / 2)


def _check_family(vectors, fractions):
    if not vectors:
        raise IrlpiError("a driver needs one vector or more")
    if any(not 0 < fraction < 1 for fraction in fractions) or any(
            later <= earlier for earlier, later in zip(fractions, fractions[1:])):
        raise IrlpiError("swing fractions must increase between 0 and 1")
    for vector in vectors:
        if len(vector.times) != len(fractions) or len(vector.currents) != len(fractions):
            raise IrlpiError(f"the vector at slew {vector.slew:g} and load {vector.load:g} holds "
                             f"{len(vector.times)} samples for {len(fractions)} swing fractions; a library "
                             f"written with other fractions needs them given")
    loads = [vector.load for vector in vectors]
    if len(set(loads)) != len(loads):
        raise IrlpiError("two vectors of the driver have the same load")
    if len({vector.slew for vector in vectors}) != 1:
        raise IrlpiError("the vectors of a driver must share one slew")


def read_driver(path, cell, pin, related_pin, timing_type, direction, slew, fractions=SWING_FRACTIONS):
    """The driver of one arc and output edge of a written library at one input slew (library units)."""
    library = read_library(path)
    table = library.output_current(cell, pin, related_pin, timing_type, direction)
    return Driver.from_table(table, slew, read_conventions(library), fractions)


@dataclass(frozen=True)
class Response:
    """Node voltages (volts, one column per node) at every step, with times in seconds on the vectors' axis.

    A region is 1 at a step where the pin ran ahead of the lightest table
    load, -1 where it fell behind the heaviest and 0 otherwise.
    """
    times: np.ndarray
    voltages: np.ndarray
    nodes: tuple
    regions: np.ndarray


def drive(source, conductance, capacitance, nodes=(0,), max_steps=MAX_STEPS, stop_level=None):
    """Drive a passive linear network (SI nodal matrices) from node 0 with a driver.

    The network starts at rest on the rail the edge leaves and is stepped by the
    trapezoidal rule in progress from that rail. Steps land on the driver's
    breakpoints, where the current may step, and end on the current just
    before them. The pin is always returned, first if it was not asked for.
    The run stops once every node returned has passed the driver's stop level,
    or the one given, and fails after max_steps tries.
    """
    conductance, capacitance = _check_network(conductance, capacitance)
    nodes = _check_nodes(nodes, len(capacitance))
    stop_level = source.stop_level if stop_level is None else stop_level
    updates = _Updates(conductance, capacitance)
    base = source.time_scale / STEPS_PER_EDGE
    swing = source.edge.swing
    time = source.start_time
    breakpoints = sorted({point for point in source.breakpoints if point > time})
    state = np.zeros(len(capacitance))
    current = source.solve(time, 0.0, 0.0)[1]
    times, progress, regions = [time], [state[nodes]], [0]
    reached = np.zeros(len(nodes))
    rung = 0
    for _ in range(max_steps):
        step = base * 2.0 ** rung
        landing = bool(breakpoints) and time + 1.5 * step >= breakpoints[0]
        if landing:
            step = breakpoints[0] - time
        following, following_current, region = _step(source, updates.get(step), time + step, state, current,
                                                      landing)
        load = _load(state, following, swing, current, following_current)
        if load > 2 and rung > FINEST_RUNG:
            rung = _next_rung(rung, load)
            continue

        time = breakpoints.pop(0) if landing else time + step
        state, current = following, following_current
        if landing:
            current = source.solve(time, state[0], 0.0)[1]
        times.append(time)
        progress.append(state[nodes])
        regions.append(region)
        reached = np.maximum(reached, state[nodes])
        if np.all(reached >= stop_level * swing):
            voltages = source.edge.start_rail + source.edge.sign * np.array(progress)
            return Response(np.array(times), voltages, tuple(nodes), np.array(regions))
        rung = _next_rung(rung, load)
    short = ", ".join(f"node {node} {share:.1%}" for node, share in zip(nodes, reached / swing))
    raise IrlpiError(f"after {max_steps} steps the network has not passed {stop_level:.1%} of the swing "
                     f"({short})")


def _step(source, update, time, state, current, left):
    propagate, inject = update
    base = propagate @ state + inject * (current / 2)
    _, following_current, region = source.solve(time, base[0], inject[0] / 2, left)
    return base + inject * (following_current / 2), following_current, region


def _load(state, following, swing, current, following_current):
    """The larger of a step's node move and its change in pin current, each over its own allowance."""
    move = float(np.max(np.abs(following - state))) / swing / MOVE_PER_STEP
    larger = max(abs(current), abs(following_current))
    change = abs(following_current - current) / larger / CHANGE_PER_STEP if larger > 0 else 0.0
    return max(move, change)


def _next_rung(rung, load):
    if load > 1:
        return max(FINEST_RUNG, rung - math.ceil(math.log2(load)))
    if load < 0.5:
        return min(COARSEST_RUNG, rung + 1)
    return rung


class _Updates:
    """Trapezoidal update matrices by step, each solved when first used."""

    def __init__(self, conductance, capacitance):
        self.conductance = conductance
        self.capacitance = capacitance
        self.built = {}

    def get(self, step):
        if step not in self.built:
            storage = self.capacitance / step
            unit = np.zeros(len(storage))
            unit[0] = 1.0
            solved = np.linalg.solve(storage + self.conductance / 2,
                                     np.column_stack([storage - self.conductance / 2, unit]))
            self.built[step] = (solved[:, :-1], solved[:, -1])
        return self.built[step]


def _check_network(conductance, capacitance):
    conductance = np.array(conductance, dtype=float)
    capacitance = np.array(capacitance, dtype=float)
    if conductance.ndim != 2 or conductance.shape[0] != conductance.shape[1] or \
            capacitance.shape != conductance.shape:
        raise IrlpiError(f"conductance {conductance.shape} and capacitance {capacitance.shape} "
                         f"must be square matrices of one size")
    if not (np.all(np.isfinite(conductance)) and np.all(np.isfinite(capacitance))):
        raise IrlpiError("the network matrices hold a value that is not finite")
    for name, matrix in (("conductance", conductance), ("capacitance", capacitance)):
        scale = np.max(np.abs(matrix)) or 1.0
        if not np.allclose(matrix, matrix.T, rtol=0, atol=1e-12 * scale):
            raise IrlpiError(f"the {name} matrix is not symmetric")
        if np.linalg.eigvalsh(matrix).min() < -1e-9 * scale:
            raise IrlpiError(f"the {name} matrix is not passive")

    # a node without capacitance rings under the trapezoidal rule, so none is taken
    bare = np.nonzero(np.diag(capacitance) <= 0)[0]
    if bare.size:
        raise IrlpiError(f"node {bare[0]} has no capacitance; give every node some")
    return conductance, capacitance


def _check_nodes(nodes, size):
    nodes = [0] + [node for node in nodes if node != 0]
    for node in nodes:
        if not isinstance(node, (int, np.integer)) or not 0 <= node < size:
            raise IrlpiError(f"node {node} is not a node of the {size}-node network")
    return nodes


def crossing(times, values, level):
    """First time the values reach level, straight between samples."""
    above = np.nonzero(np.asarray(values) >= level)[0]
    if above.size == 0:
        raise IrlpiError(f"the waveform never reaches {level:.6g}")
    index = above[0]
    if index == 0:
        return float(times[0])
    before, after = values[index - 1], values[index]
    return float(times[index - 1] + (level - before) * (times[index] - times[index - 1]) / (after - before))


def measure_delay(driver, response, node=0):
    """Seconds from the input's threshold crossing to the node's output threshold."""
    progress = _progress(driver.edge, response, node)
    return crossing(response.times, progress, driver.edge.delay_level * driver.edge.swing) - driver.reference_time


def measure_transition(driver, response, node=0):
    """Seconds between the slew thresholds at the node, divided by the library's slew derate."""
    return _transition(driver.edge, response.times, _progress(driver.edge, response, node))


def edge_figures(edge, reference, times, progress):
    """Delay from the reference (s) and transition over the derate of one node's progress from its rail."""
    return crossing(times, progress, edge.delay_level * edge.swing) - reference, _transition(edge, times, progress)


def _transition(edge, times, progress):
    between = (crossing(times, progress, edge.upper_level * edge.swing)
               - crossing(times, progress, edge.lower_level * edge.swing))
    return between / edge.slew_derate


def _progress(edge, response, node):
    if node not in response.nodes:
        raise IrlpiError(f"node {node} was not returned by the run")
    column = response.nodes.index(node)
    return edge.sign * (response.voltages[:, column] - edge.start_rail)
