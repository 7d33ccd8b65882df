import itertools
import sys
from dataclasses import dataclass, field

from irlpi.char.cells import output_level
from irlpi.char.circuit import START, circuit, pulse_source, ramp, ramp_parameters, ramp_source
from irlpi.char.delay import END_FRACTION, RAIL_FRACTION, edge_estimate, window, worst
from irlpi.char.logic import evaluate
from irlpi.errors import IrlpiError, SimulationError
from irlpi.spice.deck import alter, farads, fill, seconds
from irlpi.spice.runner import Point, Sweep

STEPS = 12
PUSHOUT = 0.10
GLITCH_FRACTION = 0.10
CONSTRAINT_LOAD = 1.44e-15
RELAXED = 100e-12
NARROWEST_PULSE = 1e-12
RETRY_STEP_SHARE = 0.5
TRIAL_FIGURES = ("tref", "vstart", "vend", "vmax", "vmin")
PULSES = {"flip_flop": ("rise", "fall"), "latch": ("rise",), "clock_gate": ("rise", "fall")}


class BracketError(IrlpiError):
    pass


@dataclass
class Search:
    """A bisection of STEPS halvings between a failing and a passing offset or width."""
    kind: str
    pin: str
    direction: str
    constrained_slew: float
    related_slew: float
    state: int
    side: dict
    low: float
    high: float
    relaxed: float | None = None
    steps: int = 0
    trials: list = field(default_factory=list)

    @property
    def label(self):
        return (f"{self.kind} of {self.pin} {self.direction} at {self.constrained_slew * 1e12:g} and "
                f"{self.related_slew * 1e12:g} ps, side state {self.side}")

    def next_values(self):
        if self.relaxed is None:
            return [self.high, self.low]
        return [(self.low + self.high) / 2]

    def record(self, outcomes):
        """Take the trial outcomes of one round: (value, passed, delay) each."""
        if self.relaxed is None:
            (high, high_stored, high_delay), (low, low_stored, low_delay) = outcomes
            if not high_stored or high_delay is None:
                raise BracketError(f"{self.label}: the relaxed end {high * 1e12:.4g} ps does not store the value")
            self.relaxed = high_delay
            # the low end is judged against the relaxed delay, which only now is known
            if judge(low_stored, low_delay, self.relaxed):
                raise BracketError(f"{self.label}: the bracket {low * 1e12:.4g} to {high * 1e12:.4g} ps "
                                   f"does not contain the boundary; its failing end passes")
            self.trials.extend(outcomes)
            return
        value, stored, delay = outcomes[0]
        self.trials.append(outcomes[0])
        if judge(stored, delay, self.relaxed):
            self.high = value
        else:
            self.low = value
        self.steps += 1

    @property
    def done(self):
        return self.relaxed is not None and self.steps >= STEPS

    @property
    def result(self):
        if not self.done:
            raise IrlpiError(f"{self.label}: the search has not finished")
        return self.high


def judge(stored, delay, relaxed):
    """A trial passes when it stores the value with at most PUSHOUT more delay than relaxed."""
    return stored and delay is not None and delay <= (1 + PUSHOUT) * relaxed


def bisect(search, trial):
    """Run one search to its end with a trial function (value -> stored, delay); for tests."""
    while not search.done:
        values = search.next_values()
        search.record([(value, *trial(value)) for value in values])
    return search.result


@dataclass
class Trial:
    """What one trial drives and what it expects of the output."""
    parameters: dict
    storage: int
    before: int
    after: int
    reference: str
    reference_edge: str
    expect: str
    stop: float


class Planner:
    """Trial decks of the setup, hold and pulse-width searches of one sequential cell.

    A flip-flop stores its data at the rising clock and must switch its output
    then. A latch follows its data while the clock is high, so setup is a
    data-to-output switch before the falling clock and hold a quiet output
    after it. A clock gate follows while the clock is low, and its output must
    either switch with the rising clock or stay within GLITCH_FRACTION of its
    rail.
    """

    def __init__(self, corner, cell, ports, netlist):
        self.corner = corner
        self.cell = cell
        self.clock = cell.clock
        self.output = cell.outputs[0]
        self.vdd = corner.vdd
        self.edge = edge_estimate(cell, CONSTRAINT_LOAD)
        _, self.max_step = window(cell, 0.0, CONSTRAINT_LOAD)
        self.circuits = {pin: circuit(corner, cell, ports, netlist, f"{pin} constraints",
                                      waveforms={self.clock: ramp_source, pin: ramp_source})
                         for pin in cell.data_pins}
        self.circuits[self.clock] = circuit(corner, cell, ports, netlist, f"{self.clock} pulse width",
                                            waveforms={self.clock: pulse_source})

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
        return self.constraint_searches(itertools.product(slews, slews)) + self.pulse_searches(slews)

    def constraint_searches(self, pairs):
        """Setup and hold searches at each (constrained, related) slew pair, for every side state."""
        found = []
        pairs = list(pairs)
        for kind in ("setup", "hold"):
            for pin in self.cell.data_pins:
                for direction in ("rise", "fall"):
                    for number, side in enumerate(self.side_states(pin)):
                        for constrained, related in pairs:
                            low, high = self.bracket(kind, direction, constrained, related)
                            found.append(Search(kind, pin, direction, constrained, related, number, side,
                                                low, high))
        return found

    def pulse_searches(self, slews):
        found = []
        for direction in PULSES[self.cell.kind]:
            for number, side in enumerate(self.pulse_states()):
                for slew in slews:
                    low, high = self.bracket("pulse", direction, slew, slew)
                    found.append(Search("pulse", self.clock, direction, slew, slew, number, side, low, high))
        return found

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
        parameters = ramp_parameters(self.clock, self.corner, search.related_slew, closing,
                                     middle - clock_ramp / 2)
        parameters.update(ramp_parameters(search.pin, self.corner, search.constrained_slew, search.direction,
                                          data_middle - data_ramp / 2))
        parameters.update({f"level_{pin}": level for pin, level in search.side.items()})
        stop = middle + 2 * RELAXED + data_ramp + clock_ramp + 4 * self.edge

        if cell.kind == "latch" and search.kind == "setup":
            return Trial(parameters, storage, before, after, search.pin, search.direction, "switch", stop)
        if before == after:
            return Trial(parameters, storage, before, after, self.clock, closing, "still", stop)
        return Trial(parameters, storage, before, after, self.clock, closing, "switch", stop)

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
            return Trial(parameters, captured, 0, 0, self.clock, "rise", "pulse", stop)
        storage = 1 - captured
        before = output_level(cell, search.side | {self.clock: base}, storage)
        after = output_level(cell, search.side | {self.clock: base}, captured)
        return Trial(parameters, storage, before, after, self.clock, "rise", "switch", stop)

    def trial(self, search, value, max_step=None):
        """The point that tries one offset or width."""
        max_step = max_step or self.max_step
        plan = self.plan(search, value)
        header = self.corner.header
        parameters = dict(plan.parameters)
        parameters.update({"load": farads(CONSTRAINT_LOAD), "storage": plan.storage})
        rising = plan.expect == "pulse" or plan.after > plan.before
        output_threshold = header.output_threshold_rise if rising else header.output_threshold_fall
        reference_threshold = (header.input_threshold_rise if plan.reference_edge == "rise"
                               else header.input_threshold_fall)
        block = fill("trial", alter=alter(parameters), step=seconds(max_step / 2), stop=seconds(plan.stop),
                     max_step=seconds(max_step), end=seconds(plan.stop - max_step),
                     reference=plan.reference, reference_level=reference_threshold / 100 * self.vdd,
                     reference_edge=plan.reference_edge, pin=self.output,
                     output_level=output_threshold / 100 * self.vdd, start=seconds(START))
        return Point((search.kind, search.pin, search.direction, search.constrained_slew, search.related_slew,
                      search.state, value), block, TRIAL_FIGURES,
                     {"before": plan.before, "after": plan.after, "expect": plan.expect},
                     optional=("tlast", "tfirst"))

    def outcome(self, point, figures, label):
        """(passed, delay) of one trial; a state that was not set is an error, not a failed trial."""
        before, after, expect = point.extra["before"], point.extra["after"], point.extra["expect"]
        offset = abs(figures["vstart"] - before * self.vdd)
        if offset > RAIL_FRACTION * self.vdd:
            raise SimulationError(f"{label}: output is {offset * 1e3:.3g} mV off its rail before the trial; "
                                  f"the state was not settled")
        settled = abs(figures["vend"] - after * self.vdd) <= END_FRACTION * self.vdd
        if expect == "still":
            moved = figures["vmax"] if after == 0 else self.vdd - figures["vmin"]
            quiet = settled and moved <= GLITCH_FRACTION * self.vdd
            return quiet, 0.0 if quiet else None
        if expect == "pulse":
            full = figures["vmax"] >= (1 - END_FRACTION) * self.vdd
            delay = _delay(figures, "tfirst")
            return settled and full, delay
        return settled, _delay(figures, "tlast")


def _delay(figures, name):
    if name not in figures:
        return None
    delay = figures[name] - figures["tref"]
    return delay if delay > 0 else None


def run_searches(engine, plans):
    """Run every cell's searches side by side, one trial of each per round.

    plans holds (label, planner, searches) for each cell.
    """
    rounds = 0
    while not all(search.done for _, _, searches in plans for search in searches):
        owners = _round(plans)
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
            print(f"  constraint searches: round {rounds} of {STEPS + 1} done", file=sys.stderr)


def _round(plans):
    """One sweep of trials for each cell and pin: (planner, search, sweep, index) for each trial."""
    owners = []
    for label, planner, searches in plans:
        members = {}
        for search in searches:
            if not search.done:
                for value in search.next_values():
                    members.setdefault(search.pin, []).append((search, value))
        for pin, pairs in members.items():
            sweep = Sweep(f"{label} {pin} trials", planner.circuits[pin],
                          [planner.trial(search, value) for search, value in pairs],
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


def constraint_tables(searches, slews):
    """Setup and hold over constrained and related slew, and pulse width over slew, the worst side state each."""
    values = {}
    for search in searches:
        key = (search.kind, search.pin, search.direction, search.constrained_slew, search.related_slew)
        values.setdefault(key, []).append((search.state, search.result))
    tables = {}
    for kind, pin, direction, constrained, related in values:
        if kind == "pulse":
            continue
        tables[(kind, pin, direction)] = [
            [worst(values[(kind, pin, direction, row, column)])[1] for column in slews] for row in slews]
    pulses = {}
    for kind, pin, direction, constrained, related in values:
        if kind == "pulse":
            pulses[direction] = [worst(values[(kind, pin, direction, slew, slew)])[1] for slew in slews]
    return tables, pulses
