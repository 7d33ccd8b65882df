import itertools
import sys
from dataclasses import dataclass

from irlpi.char.cells import Start, output_level
from irlpi.char.circuit import START, circuit, pulse_source, ramp, ramp_parameters, ramp_source
from irlpi.char.delay import END_FRACTION, RAIL_FRACTION, edge_estimate, window, worst
from irlpi.char.logic import evaluate
from irlpi.char.search import Search
from irlpi.char.snapshot import clocked_sequence, read_state, snapshot_sweep
from irlpi.errors import IrlpiError, SimulationError
from irlpi.spice.deck import alter, farads, fill, seconds
from irlpi.spice.runner import Point, Sweep

CONSTRAINT_LOAD = 1.44e-15
RELAXED = 100e-12
NARROWEST_PULSE = 1e-12
RETRY_STEP_SHARE = 0.5
TRIAL_FIGURES = ("tref", "vstart", "vend", "vmax", "vmin")
PULSES = {"flip_flop": ("rise", "fall"), "latch": ("rise",), "clock_gate": ("rise", "fall")}
# a trial from the stored state against the same trial after the real clock edges, at
# constrained and related slews where the DC start of DFFHQNx3 was 2.7 ps optimistic
CONFIRM = 0.1e-12
CONFIRM_SLEWS = (320e-12, 80e-12)


@dataclass
class Trial:
    """What one trial drives and what it expects of the output."""
    parameters: dict
    start: Start
    before: int
    after: int
    reference: str
    reference_edge: str
    expect: str
    stop: float
    # driven edges, pin to start, ramp and level
    edges: dict | None = None


class Planner:
    """Trial decks of the setup, hold and pulse-width searches of one sequential cell.

    A flip-flop stores its data at the rising clock and must switch its output
    then. A latch follows its data while the clock is high, so setup is a
    data-to-output switch before the falling clock and hold a quiet output
    after it. A clock gate follows while the clock is low, and its output must
    either switch with the rising clock or stay within GLITCH_FRACTION of its
    rail.

    Every trial starts from the node voltages that real clock edges left
    (states, one for each start, from take_states). With clocked false a trial
    starts from the DC operating point with only the storage node set, which
    is kept for comparison.
    """

    def __init__(self, corner, cell, ports, netlist, clocked=True):
        self.corner = corner
        self.cell = cell
        self.ports = ports
        self.netlist = netlist
        self.clocked = clocked
        self.clock = cell.clock
        self.output = cell.outputs[0]
        self.vdd = corner.vdd
        self.edge = edge_estimate(cell, CONSTRAINT_LOAD)
        _, self.max_step = window(cell, 0.0, CONSTRAINT_LOAD)
        self.states = {}
        self._circuits = {}

    def circuit(self, search):
        """The deck of a search's trials, which differ only in their alterparam lines."""
        start = self.plan(search, search.high).start if self.clocked else None
        key = (search.pin, start)
        if key not in self._circuits:
            if self.clocked and start not in self.states:
                raise IrlpiError(f"{self.cell.name}: no clocked state for {start.label}")
            if search.kind == "pulse":
                purpose, waveforms = f"{self.clock} pulse width", {self.clock: pulse_source}
            else:
                purpose, waveforms = f"{search.pin} constraints", {self.clock: ramp_source, search.pin: ramp_source}
            self._circuits[key] = circuit(self.corner, self.cell, self.ports, self.netlist, purpose,
                                          waveforms=waveforms, state=self.states.get(start))
        return self._circuits[key]

    def starts(self, searches):
        """The distinct starts of the searches' trials."""
        return list(dict.fromkeys(self.plan(search, search.high).start for search in searches))

    def state_sweeps(self, searches):
        """The clocked run of every start that has no state yet."""
        if not self.clocked:
            return []
        return [(start, snapshot_sweep(self.corner, self.cell, self.ports, self.netlist, start))
                for start in self.starts(searches) if start not in self.states]

    def take_states(self, runs):
        for start, sweep in runs:
            self.states[start] = read_state(sweep, self.cell, start, self.vdd)

    def side_states(self, pin):
        """Levels of the other data inputs under which pin decides the stored value."""
        others = [other for other in self.cell.data_pins if other != pin]
        states = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            if evaluate(self.cell.data, side | {pin: 0}) != evaluate(self.cell.data, side | {pin: 1}):
                states.append(side)
        return states

    def pulse_states(self):
        states = []
        for levels in itertools.product((0, 1), repeat=len(self.cell.data_pins)):
            side = dict(zip(self.cell.data_pins, levels))
            if self.cell.kind != "clock_gate" or evaluate(self.cell.data, side):
                states.append(side)
        return states

    def searches(self, slews):
        """Every table of the cell over its slew grid, each point guessed from its finished neighbours."""
        found = []
        for kind in ("setup", "hold"):
            for pin in self.cell.data_pins:
                constrained, related = self.grid(kind, pin, slews)
                for table in self._tables(kind, pin, itertools.product(constrained, related)):
                    found += grid_order(table, len(constrained), len(related))
        for table in self.pulse_searches(slews, tables=True):
            found += grid_order(table, len(slews))
        return found

    def grid(self, kind, pin, slews):
        """The constrained and related slews of a setup or hold table: the slew index and the points that
        the cell table adds."""
        time = self.corner.header.time_unit
        extra = self.cell.grids.get((pin, kind), ((), ()))
        return tuple(tuple(sorted(set(slews) | {value * time for value in values})) for values in extra)

    def constraint_searches(self, pairs):
        """Setup and hold searches at each (constrained, related) slew pair, for every side state."""
        pairs = list(pairs)
        return [search for kind in ("setup", "hold") for pin in self.cell.data_pins
                for table in self._tables(kind, pin, pairs) for search in table]

    def _tables(self, kind, pin, pairs):
        pairs = list(pairs)
        return [[self.search(kind, pin, direction, constrained, related, number, side)
                 for constrained, related in pairs]
                for direction in ("rise", "fall") for number, side in enumerate(self.side_states(pin))]

    def pulse_searches(self, slews, tables=False):
        found = []
        for direction in PULSES[self.cell.kind]:
            for number, side in enumerate(self.pulse_states()):
                table = [self.search("pulse", self.clock, direction, slew, slew, number, side) for slew in slews]
                found += [table] if tables else table
        return found

    def search(self, kind, pin, direction, constrained, related, number, side):
        low, high = self.bracket(kind, direction, constrained, related)
        search = Search(kind, pin, direction, constrained, related, number, side, low, high)
        if self.plan(search, high).expect == "still":
            search.criterion = "glitch"
        return search

    def bracket(self, kind, direction, constrained, related):
        if kind == "pulse":
            return NARROWEST_PULSE, RELAXED + 2 * ramp(self.corner, constrained, "rise")
        reach = (RELAXED + ramp(self.corner, constrained, direction) / 2
                 + ramp(self.corner, related, self.cell.closing) / 2)
        return -reach, reach

    def plan(self, search, value):
        if search.kind == "pulse":
            return self._pulse(search, value)
        return self._constraint(search, value)

    def _constraint(self, search, offset):
        cell = self.cell
        closing = cell.closing
        start_level = 0 if search.direction == "rise" else 1
        before_levels = search.side | {search.pin: start_level}
        after_levels = search.side | {search.pin: 1 - start_level}
        captured = evaluate(cell.data, after_levels if search.kind == "setup" else before_levels)
        if cell.kind == "flip_flop":
            storage = 1 - captured
        else:
            storage = evaluate(cell.data, before_levels)
        clock_start = 0 if closing == "rise" else 1
        before = output_level(cell, before_levels | {self.clock: clock_start}, storage)
        after = output_level(cell, after_levels | {self.clock: 1 - clock_start}, captured)

        data_ramp = ramp(self.corner, search.constrained_slew, search.direction)
        clock_ramp = ramp(self.corner, search.related_slew, closing)
        middle = START + 2 * RELAXED + data_ramp + clock_ramp
        data_middle = middle - offset if search.kind == "setup" else middle + offset
        edges = {self.clock: (middle - clock_ramp / 2, clock_ramp, 1 - clock_start),
                 search.pin: (data_middle - data_ramp / 2, data_ramp, 1 - start_level)}
        parameters = ramp_parameters(self.clock, self.corner, search.related_slew, closing, edges[self.clock][0])
        parameters.update(ramp_parameters(search.pin, self.corner, search.constrained_slew, search.direction,
                                          edges[search.pin][0]))
        parameters.update({f"level_{pin}": level for pin, level in search.side.items()})
        stop = middle + 2 * RELAXED + data_ramp + clock_ramp + 4 * self.edge

        start = Start.of(before_levels | {self.clock: clock_start}, storage)
        if cell.kind == "latch" and search.kind == "setup":
            reference, reference_edge, expect = search.pin, search.direction, "switch"
        else:
            reference, reference_edge, expect = self.clock, closing, "still" if before == after else "switch"
        return Trial(parameters, start, before, after, reference, reference_edge, expect, stop, edges)

    def _pulse(self, search, width):
        """A clock pulse of width between its 50 percent points, cut to a triangle when narrower than the ramp."""
        cell = self.cell
        clock_ramp = ramp(self.corner, search.constrained_slew, "rise")
        first = START + 2 * RELAXED
        start = first - clock_ramp / 2
        if width >= clock_ramp:
            top, fall, peak = first + clock_ramp / 2, first + width - clock_ramp / 2, 1.0
        else:
            top = first + width / 2
            fall, peak = top + 1e-15, 0.5 + width / (2 * clock_ramp)
        end = first + width + clock_ramp / 2
        base = 0 if search.direction == "rise" else 1
        parameters = {f"base_{self.clock}": base, f"peak_{self.clock}": f"{peak:.9g}",
                      f"a_{self.clock}": seconds(start), f"b_{self.clock}": seconds(top),
                      f"c_{self.clock}": seconds(fall), f"d_{self.clock}": seconds(end)}
        parameters.update({f"level_{pin}": level for pin, level in search.side.items()})
        stop = end + 2 * RELAXED + 4 * self.edge

        captured = evaluate(cell.data, search.side)
        if cell.kind == "clock_gate" and search.direction == "rise":
            # an enabled gate passes the pulse, which must reach the rail and come back
            return Trial(parameters, Start.of(search.side | {self.clock: base}, captured), 0, 0, self.clock,
                         "rise", "pulse", stop)
        storage = 1 - captured
        before = output_level(cell, search.side | {self.clock: base}, storage)
        after = output_level(cell, search.side | {self.clock: base}, captured)
        return Trial(parameters, Start.of(search.side | {self.clock: base}, storage), before, after, self.clock,
                     "rise", "switch", stop)

    def trial(self, search, value, max_step=None):
        """The point that tries one offset or width."""
        plan = self.plan(search, value)
        parameters = dict(plan.parameters)
        parameters["load"] = farads(CONSTRAINT_LOAD)
        if not self.clocked:
            parameters["storage"] = plan.start.storage
        block = self._block(plan, alter(parameters), 0.0, max_step or self.max_step)
        return Point((search.kind, search.pin, search.direction, search.constrained_slew, search.related_slew,
                      search.state, value), block, TRIAL_FIGURES,
                     {"before": plan.before, "after": plan.after, "expect": plan.expect},
                     optional=("tlast", "tfirst"))

    def clocked_trial(self, search, value):
        """The same trial behind the clocked run of its start, as one long run; (circuit, point)."""
        plan = self.plan(search, value)
        sequence = clocked_sequence(self.corner, self.cell, plan.start)
        shift = sequence.time
        if plan.edges is None:
            raise IrlpiError(f"{self.cell.name}: a {search.kind} trial has no clocked form")
        for pin, (start, length, level) in sorted(plan.edges.items(), key=lambda item: item[1][0]):
            sequence.place(pin, level, shift + start, length)
        text = circuit(self.corner, self.cell, self.ports, self.netlist, f"{search.pin} constraints after the clock",
                       waveforms={pin: sequence.source for pin in self.cell.inputs})
        settings = {"load": farads(CONSTRAINT_LOAD), "storage": sequence.stored(sequence.initial)}
        block = self._block(plan, alter(settings), shift, self.max_step)
        point = Point(("after the clock",) + (search.kind, search.pin, search.direction, search.constrained_slew,
                                               search.related_slew, search.state, value), block, TRIAL_FIGURES,
                      {"before": plan.before, "after": plan.after, "expect": plan.expect},
                      optional=("tlast", "tfirst"))
        return text, point

    def _block(self, plan, lines, shift, max_step):
        header = self.corner.header
        rising = plan.expect == "pulse" or plan.after > plan.before
        output_threshold = header.output_threshold_rise if rising else header.output_threshold_fall
        reference_threshold = (header.input_threshold_rise if plan.reference_edge == "rise"
                               else header.input_threshold_fall)
        stop = shift + plan.stop
        return fill("trial", alter=lines, step=seconds(max_step / 2), stop=seconds(stop),
                    max_step=seconds(max_step), end=seconds(stop - max_step),
                    reference=plan.reference, reference_level=reference_threshold / 100 * self.vdd,
                    reference_edge=plan.reference_edge, pin=self.output,
                    output_level=output_threshold / 100 * self.vdd, start=seconds(shift + START))

    def outcome(self, point, figures, label):
        """(stored, figure) of one trial: figure is the delay, or for a still trial the largest move of
        the output as a share of the supply. A state that was not set is an error, not a failed trial."""
        before, after, expect = point.extra["before"], point.extra["after"], point.extra["expect"]
        offset = abs(figures["vstart"] - before * self.vdd)
        if offset > RAIL_FRACTION * self.vdd:
            raise SimulationError(f"{label}: output is {offset * 1e3:.3g} mV off its rail before the trial; "
                                  f"the state was not settled")
        settled = abs(figures["vend"] - after * self.vdd) <= END_FRACTION * self.vdd
        if expect == "still":
            moved = figures["vmax"] if after == 0 else self.vdd - figures["vmin"]
            return settled, moved / self.vdd
        if expect == "pulse":
            full = figures["vmax"] >= (1 - END_FRACTION) * self.vdd
            return settled and full, _delay(figures, "tfirst")
        return settled, _delay(figures, "tlast")


def _delay(figures, name):
    if name not in figures:
        return None
    delay = figures[name] - figures["tref"]
    return delay if delay > 0 else None


def grid_order(table, rows, columns=1):
    """The searches of one table (given row by row), ordered from the middle point out, each after
    the neighbours that give its guess.

    A point off both middle lines takes the plane through its three neighbours
    nearer the middle; a point on a middle line takes the line through the two
    before it, or the one next to the middle.
    """
    middle = (rows // 2, columns // 2)
    grid = {(index // columns, index % columns): search for index, search in enumerate(table)}

    def toward(place):
        return tuple(index + (index < centre) - (index > centre) for index, centre in zip(place, middle))

    for (row, column), search in grid.items():
        inner_row, inner_column = toward((row, column))
        if row != middle[0] and column != middle[1]:
            search.after = (grid[inner_row, column], grid[row, inner_column], grid[inner_row, inner_column])
        elif (row, column) != middle:
            line = [toward((row, column))]
            if line[0] != middle:
                line.append(toward(line[0]))
            search.after = tuple(grid[place] for place in line)
    return [grid[place] for place in sorted(grid, key=lambda place: sum(
        abs(index - centre) for index, centre in zip(place, middle)))]


def take_states(engine, planners):
    """The clocked run of every start that the planners' searches use, each run once."""
    runs = [(planner, planner.state_sweeps(searches)) for planner, searches in planners]
    sweeps = [sweep for _, found in runs for _, sweep in found]
    if sweeps:
        print(f"irlpi: {len(sweeps)} clocked runs for the trials' start", file=sys.stderr)
        engine.run(sweeps)
    for planner, found in runs:
        planner.take_states(found)


def run_searches(engine, plans):
    """Run every cell's searches side by side, one trial of each started search per round.

    plans holds (label, planner, searches) for each cell. A search starts once
    the neighbours that give its guess have finished.
    """
    searches = [search for _, _, found in plans for search in found]
    rounds = 0
    while not all(search.done for search in searches):
        for search in searches:
            if not search.started and search.ready:
                search.begin()
        owners = _round(plans)
        if not owners:
            raise IrlpiError("constraint searches wait on neighbours that never finish")
        _run_round(engine, owners)
        grouped = {}
        for planner, search, sweep, index in owners:
            point = sweep.points[index]
            outcome = planner.outcome(point, sweep.results[index], f"{sweep.label} {point.value[:6]}")
            grouped.setdefault(id(search), (search, []))[1].append((point.value[-1], *outcome))
        for search, outcomes in grouped.values():
            search.record(outcomes)
        rounds += 1
        if engine.progress:
            finished = sum(search.done for search in searches)
            print(f"  constraint searches: round {rounds}, {len(owners)} trials, {finished} of {len(searches)} "
                  f"searches done", file=sys.stderr)


def _round(plans):
    """One sweep of trials for each cell and deck: (planner, search, sweep, index) for each trial."""
    owners = []
    for label, planner, searches in plans:
        members = {}
        for search in searches:
            if search.started and not search.done:
                for value in search.next_values():
                    members.setdefault(planner.circuit(search), []).append((search, value))
        for text, pairs in members.items():
            pin = pairs[0][0].pin
            sweep = Sweep(f"{label} {pin} trials", text, [planner.trial(search, value) for search, value in pairs],
                          save=tuple(f"v({node})" for node in {planner.clock, pin, planner.output}))
            owners += [(planner, search, sweep, index) for index, (search, _) in enumerate(pairs)]
    return owners


def _run_round(engine, owners):
    """Every trial of a round; trials that stopped the solver run once more at a finer step.

    Where the data edge meets the clock ramp, a trial of SDFHx1 stopped on a
    timestep too small at a corner of the clock ramp and ran through at half the
    maximum step. A trial that fails again stops the search.
    """
    sweeps = list({id(sweep): sweep for _, _, sweep, _ in owners}.values())
    try:
        engine.run(sweeps)
        return
    except SimulationError as error:
        failure = error
    retried = []
    for planner, search, sweep, index in owners:
        if index not in sweep.results:
            point = planner.trial(search, sweep.points[index].value[-1], planner.max_step * RETRY_STEP_SHARE)
            retried.append((sweep, index, Sweep(f"{sweep.label} at a finer step", sweep.circuit, [point],
                                                save=sweep.save)))
    print(f"  {len(retried)} trials without a result run again at {RETRY_STEP_SHARE:g} of the maximum step "
          f"({str(failure)[:200]})", file=sys.stderr)
    engine.run([retry for _, _, retry in retried])
    for sweep, index, retry in retried:
        sweep.results[index] = retry.results[0]


def confirm_start(engine, planner, searches):
    """One trial from the stored state against the same trial after the real clock edges.

    The trial is the first switching one of the data pin's hold (else setup)
    searches at CONFIRM_SLEWS, at its result, where the pushout makes the delay
    most sensitive to the state. Returns (search, delay from the state, delay
    after the edges).
    """
    search = _confirmed_search(planner, searches)
    quick = planner.trial(search, search.result)
    text, full = planner.clocked_trial(search, search.result)
    sweeps = [Sweep(f"{planner.cell.name} trial from its state", planner.circuit(search), [quick]),
              Sweep(f"{planner.cell.name} trial after the clock", text, [full])]
    engine.run(sweeps)
    label = f"{planner.cell.name} {search.label} at {search.result * 1e12:.4g} ps"
    delays = []
    for sweep, point in zip(sweeps, (quick, full)):
        stored, delay = planner.outcome(point, sweep.results[0], label)
        if not stored or delay is None:
            raise SimulationError(f"{label}: the {sweep.label} did not store the value")
        delays.append(delay)
    if abs(delays[0] - delays[1]) > CONFIRM:
        raise SimulationError(f"{label}: delay {delays[0] * 1e12:.4f} ps from the stored state against "
                              f"{delays[1] * 1e12:.4f} ps after the clock edges, more than "
                              f"{CONFIRM * 1e12:g} ps apart")
    return search, delays[0], delays[1]


def _confirmed_search(planner, searches):
    pin = planner.cell.data_pins[0]
    for kind in ("hold", "setup"):
        for direction in ("fall", "rise"):
            for search in searches:
                slews = (search.constrained_slew, search.related_slew)
                if ((search.kind, search.pin, search.direction, search.state) == (kind, pin, direction, 0)
                        and all(abs(slew - wanted) < 1e-15 for slew, wanted in zip(slews, CONFIRM_SLEWS))
                        and planner.plan(search, search.result).expect == "switch"):
                    return search
    raise IrlpiError(f"{planner.cell.name}: no switching trial to hold against a clocked one")


def constraint_tables(searches, slews):
    """Setup and hold over constrained and related slew, the worst side state each, as (constrained slews,
    related slews, rows) over the slews that the searches hold, and pulse width over slews."""
    values = {}
    for search in searches:
        key = (search.kind, search.pin, search.direction, search.constrained_slew, search.related_slew)
        values.setdefault(key, []).append((search.state, search.result))
    tables = {}
    for kind, pin, direction, _, _ in values:
        if kind == "pulse" or (kind, pin, direction) in tables:
            continue
        points = [key[3:] for key in values if key[:3] == (kind, pin, direction)]
        rows = tuple(sorted({row for row, _ in points}))
        columns = tuple(sorted({column for _, column in points}))
        tables[(kind, pin, direction)] = (rows, columns, [
            [worst(values[(kind, pin, direction, row, column)])[1] for column in columns] for row in rows])
    pulses = {}
    for kind, pin, direction, constrained, related in values:
        if kind == "pulse":
            pulses[direction] = [worst(values[(kind, pin, direction, slew, slew)])[1] for slew in slews]
    return tables, pulses
