from dataclasses import dataclass, field

from irlpi.errors import IrlpiError

PUSHOUT = 0.10
GLITCH_FRACTION = 0.10
# the search ends once the boundary lies inside a bracket this wide
FINAL = 0.1e-12
# a guess from one finished neighbour, from two along a line, and from three (a plane):
# its weights on their results and the first step away from it, doubled at each widening
GUESSES = {1: ((1,), 4e-12), 2: ((2, -1), 2e-12), 3: ((1, 1, -1), 0.5e-12)}
FIRST_STEP = 2e-12
WIDENINGS = 10
FLOOR = -10.0
# the first two trials, ten widenings and three narrowing steps for each of the 14 halvings
# from a 1.1 ns span to FINAL: no search whose later offsets all pass needs more
TRIALS = 2 + WIDENINGS + 3 * 14
BISECTION_STEPS = 12


class BracketError(IrlpiError):
    pass


@dataclass
class Search:
    """A root search on the offset or width at which a trial starts to pass.

    low and high bound the bracket: high is the relaxed end, which must pass and
    gives the delay that the others are judged against, and low must fail.
    Larger values pass. With a guess (the neighbouring grid value) the bracket
    starts around it and is widened until it straddles the boundary; without one
    it is the whole span. The bracket then narrows by regula falsi with the
    Illinois step on the excess (pushout past PUSHOUT, or glitch past
    GLITCH_FRACTION of the supply), and by halving while its failing end has no
    excess because it stored the wrong value. The result is the passing end.
    """
    kind: str
    pin: str
    direction: str
    constrained_slew: float
    related_slew: float
    state: int
    side: dict
    low: float
    high: float
    criterion: str = "pushout"
    guess: float | None = None
    relaxed: float | None = None
    trials: list = field(default_factory=list)
    passing: tuple | None = None
    failing: tuple | None = None
    step: float = FIRST_STEP
    widenings: int = 0
    kept: str = ""
    relaxed_end: tuple | None = None
    widths: list = field(default_factory=list, repr=False)
    after: tuple = field(default=(), repr=False)
    started: bool = False

    @property
    def label(self):
        return (f"{self.kind} of {self.pin} {self.direction} at {self.constrained_slew * 1e12:g} and "
                f"{self.related_slew * 1e12:g} ps, side state {self.side}")

    @property
    def ready(self):
        return all(neighbour.done for neighbour in self.after)

    def begin(self):
        """Take the guess and the first step from the finished neighbours."""
        if self.after:
            weights, self.step = GUESSES[len(self.after)]
            guess = sum(weight * neighbour.result for weight, neighbour in zip(weights, self.after))
            self.guess = min(max(guess, self.low), self.high - self.step)
        self.started = True

    @property
    def done(self):
        return (self.passing is not None and self.failing is not None
                and self.passing[0] - self.failing[0] <= FINAL)

    @property
    def result(self):
        if not self.done:
            raise IrlpiError(f"{self.label}: the search has not finished")
        return self.passing[0]

    def next_values(self):
        if self.relaxed is None:
            return [self.high, self.low if self.guess is None else self.guess]
        if self.passing is None:
            return [self.failing[0] + self.step]
        if self.failing is None:
            return [max(self.passing[0] - self.step, self.low)]
        return [self._narrowed()]

    def record(self, outcomes):
        """Take the outcomes of one round: (value, stored, figure) each."""
        if len(self.trials) + len(outcomes) > TRIALS:
            raise IrlpiError(f"{self.label}: no bracket of {FINAL * 1e12:g} ps within {TRIALS} trials")
        self.trials.extend(outcomes)
        if self.relaxed is None:
            self._start(*outcomes)
            return
        (value, stored, figure), = outcomes
        excess = self.excess(stored, figure)
        if excess is not None and excess <= 0:
            self._pass(value, excess)
        else:
            self._fail(value, excess)
        if self.passing is None or self.failing is None:
            self._widen()
        self._reach()
        if self.passing is not None and self.failing is not None:
            self.widths.append(self.passing[0] - self.failing[0])

    def excess(self, stored, figure):
        """How far a trial lies past its limit, 1 - limit / measure; None where it did not store the value.

        The pushout near a capture boundary grows roughly as the inverse of the
        distance to the offset where capture fails, so limit over pushout is
        nearly straight in the offset, and the interpolation lands close to the
        root from the first step. A trial without any pushout is held at FLOOR.
        """
        if not stored or figure is None:
            return None
        if self.criterion == "glitch":
            measure, limit = figure, GLITCH_FRACTION
        else:
            measure, limit = figure / self.relaxed - 1, PUSHOUT
        if measure <= limit / (1 - FLOOR):
            return max(1 - limit / measure, FLOOR) if measure > 0 else FLOOR
        return 1 - limit / measure

    def _start(self, relaxed, first):
        value, stored, figure = relaxed
        if not stored or figure is None:
            raise BracketError(f"{self.label}: the relaxed end {value * 1e12:.4g} ps does not store the value")
        self.relaxed = figure
        excess = self.excess(stored, figure)
        if excess > 0:
            raise BracketError(f"{self.label}: the relaxed end {value * 1e12:.4g} ps fails its own limit")
        self.relaxed_end = self.passing = (value, excess)
        value, stored, figure = first
        excess = self.excess(stored, figure)
        if excess is not None and excess <= 0:
            if self.guess is None:
                raise BracketError(f"{self.label}: the bracket {value * 1e12:.4g} to {self.high * 1e12:.4g} ps "
                                   f"does not contain the boundary; its failing end passes")
            if value <= self.low:
                raise BracketError(f"{self.label}: the guess sits at {self.low * 1e12:.4g} ps, the failing end of "
                                   f"its span, and that passes")
            self.passing = (value, excess)
            self.failing = None
        else:
            self.failing = (value, excess)
            # the relaxed end is far from a guess, so a step above the guess comes first
            if self.guess is not None:
                self.passing = None
        self._reach()

    def _reach(self):
        """Take the relaxed end as the passing end where the next step upwards would pass it."""
        if self.passing is None and self.failing[0] + self.step >= self.high:
            self.passing = self.relaxed_end

    def _pass(self, value, excess):
        self._illinois("passing", excess)
        self.passing = (value, excess)

    def _fail(self, value, excess):
        self._illinois("failing", excess)
        self.failing = (value, excess)

    def _illinois(self, moved, excess):
        """Halve the excess of the end that stays for a second interpolated step running."""
        interpolated = (self.failing is not None and self.passing is not None and self.failing[1] is not None
                        and excess is not None)
        if not interpolated:
            self.kept = ""
            return
        if self.kept == moved:
            other = "failing" if moved == "passing" else "passing"
            value, excess = getattr(self, other)
            setattr(self, other, (value, excess / 2 if excess is not None else None))
        self.kept = moved

    def _widen(self):
        if self.failing is None and self.passing[0] <= self.low:
            raise BracketError(f"{self.label}: the bracket reached {self.low * 1e12:.4g} ps, the failing end of "
                               f"its span, and that passes")
        if self.widenings >= WIDENINGS:
            raise BracketError(f"{self.label}: the bracket around {self.guess * 1e12:.4g} ps did not contain the "
                               f"boundary after {WIDENINGS} widenings")
        self.widenings += 1
        self.step *= 2

    def _narrowed(self):
        """The next trial: the regula falsi root, or the middle while the failing end has no excess.

        The middle is also taken where the last two steps did not halve the
        bracket between them, as where the excess is flat on one side of the
        boundary, so that three steps always halve it. The trial keeps FINAL / 2
        from both ends, so that a root estimate next to one end still moves the
        other, and within one FINAL of each end once the bracket is narrower than
        two of them, so that the next trial ends the search.
        """
        low, low_excess = self.failing
        high, high_excess = self.passing
        stalled = len(self.widths) >= 3 and self.widths[-1] > self.widths[-3] / 2
        if low_excess is None or low_excess <= high_excess or stalled:
            value = (low + high) / 2
        else:
            value = high - high_excess * (high - low) / (high_excess - low_excess)
        margin = min(FINAL / 2, (high - low) / 4)
        value = min(max(value, low + margin), high - margin)
        if high - low <= 2 * FINAL:
            value = min(max(value, high - FINAL), low + FINAL)
        return value


@dataclass
class Bisection(Search):
    """The reference method: the whole span and exactly BISECTION_STEPS halvings."""
    steps: int = 0

    def begin(self):
        self.started = True

    @property
    def done(self):
        return self.relaxed is not None and self.steps >= BISECTION_STEPS

    def next_values(self):
        if self.relaxed is None:
            return [self.high, self.low]
        return [(self.failing[0] + self.passing[0]) / 2]

    def record(self, outcomes):
        if self.relaxed is None:
            Search.record(self, outcomes)
            return
        (value, stored, figure), = outcomes
        self.trials.append(outcomes[0])
        excess = self.excess(stored, figure)
        if excess is not None and excess <= 0:
            self.passing = (value, excess)
        else:
            self.failing = (value, excess)
        self.steps += 1
