import math
from dataclasses import dataclass

from irlpi.errors import IrlpiError
from irlpi.units import parse_quantity, parse_range

WINDOW_THRESHOLD = 1e-12
MAX_POINTS = 2001

# skews are rounded to 1 fs so that equal skews give equal cache keys
GRAIN = 1e-15
DIGITS = 15


def _ps(seconds):
    # adding 0.0 turns a rounded -0.0 into 0
    return f"{round(seconds * 1e12, 3) + 0.0:.15g} ps"


def parse_skew_range(text, domain, source=None):
    """The --skew range in seconds, inside the study's skew span."""
    try:
        low, high = parse_range(text, "s")
    except IrlpiError as error:
        raise IrlpiError(f"--skew {text}: {error}") from None
    if not (math.isfinite(low) and math.isfinite(high)):
        raise IrlpiError(f"--skew {text}: give finite ends")
    if not round(low, DIGITS) < round(high, DIGITS):
        raise IrlpiError(f"--skew {text}: the range is empty on the {_ps(GRAIN)} grid of skews")

    first, last = domain
    if round(low, DIGITS) < round(first, DIGITS) or round(high, DIGITS) > round(last, DIGITS):
        where = f"in {source}" if source is not None else "of the study file"
        raise IrlpiError(f"--skew {text}: {_ps(low)} to {_ps(high)} reaches past the study's skew span of "
                         f"{_ps(first)} to {_ps(last)} (domain.skew_ps {where})")
    return low, high


def parse_step(text):
    """The --step in seconds, or "auto"."""
    if str(text).strip() == "auto":
        return "auto"
    try:
        step = parse_quantity(text, "s")
    except IrlpiError as error:
        raise IrlpiError(f"--step {text}: {error}") from None
    if not math.isfinite(step) or step <= 0:
        raise IrlpiError(f"--step {text}: give a positive, finite step")
    if step < GRAIN:
        raise IrlpiError(f"--step {text}: the step is finer than the {_ps(GRAIN)} grid of skews")
    return step


def skew_list(low, high, step):
    """Skews from low in steps of step, ending on high; each rounded to the 1 fs grid."""
    if not step >= GRAIN:
        raise IrlpiError(f"skew step {step!r} s is finer than the {_ps(GRAIN)} grid of skews")
    low, high = round(low, DIGITS), round(high, DIGITS)
    if not low < high:
        raise IrlpiError(f"skew range {_ps(low)} to {_ps(high)} is empty")

    # grid points short of high by more than a grain, then high itself
    grid = max(1, math.ceil((high - low - GRAIN) / step))
    if grid + 1 > MAX_POINTS:
        raise IrlpiError(f"the skew list holds {grid + 1} points, more than the {MAX_POINTS} allowed "
                         f"(give a larger --step or a narrower --skew)")
    return tuple(round(low + index * step, DIGITS) for index in range(grid)) + (high,)


@dataclass(frozen=True)
class Summary:
    """Extremes, susceptible window and end values of a delay-change curve, all in seconds.

    settled is the change that the low end tends to: the quiet delay with the
    aggressors held at their final level less that with them held at their
    starting level. The high end tends to zero.
    """
    greatest: tuple
    least: tuple
    peak: tuple
    window: tuple | None
    width: float
    ends: tuple
    closed: bool
    span: tuple
    threshold: float
    settled: float = 0.0


def _check_curve(skews, changes):
    if len(skews) != len(changes):
        raise IrlpiError(f"the sweep curve has {len(skews)} skews but {len(changes)} delay changes")
    if len(skews) < 2:
        raise IrlpiError(f"the sweep curve has {len(skews)} point(s); a curve needs at least 2")
    for skew in skews:
        if not math.isfinite(skew):
            raise IrlpiError(f"the sweep curve has a skew of {skew!r}")
    for before, after in zip(skews, skews[1:]):
        if not before < after:
            raise IrlpiError(f"the sweep skews must increase, but {_ps(after)} follows {_ps(before)}")
    for skew, change in zip(skews, changes):
        if not math.isfinite(change):
            raise IrlpiError(f"the delay change at skew {_ps(skew)} is {change!r}, not a finite value")


def _crossing(skews, offsets, inside, outside, threshold):
    """Skew between a point past the threshold and its neighbour at or under it, where the line crosses it."""
    level = math.copysign(threshold, offsets[inside])
    fraction = (level - offsets[outside]) / (offsets[inside] - offsets[outside])
    return skews[outside] + fraction * (skews[inside] - skews[outside])


def _window(skews, changes, threshold, settled):
    """From the first point off the settled change to the last point off zero, each edge interpolated."""
    from_settled = [change - settled for change in changes]
    early = [index for index, offset in enumerate(from_settled) if abs(offset) > threshold]
    late = [index for index, change in enumerate(changes) if abs(change) > threshold]
    if not early or not late or early[0] > late[-1]:
        return None
    first, last = early[0], late[-1]
    start = skews[0] if first == 0 else _crossing(skews, from_settled, first, first - 1, threshold)
    end = skews[-1] if last == len(skews) - 1 else _crossing(skews, changes, last, last + 1, threshold)
    return start, end


def summarize(skews, changes, threshold=WINDOW_THRESHOLD, settled=0.0):
    """Summary of a sweep curve; on equal values the lower skew is taken."""
    skews, changes = tuple(map(float, skews)), tuple(map(float, changes))
    _check_curve(skews, changes)
    if not math.isfinite(settled):
        raise IrlpiError(f"the settled delay change is {settled!r}, not a finite value")

    points = list(zip(skews, changes))
    greatest = max(points, key=lambda point: point[1])
    least = min(points, key=lambda point: point[1])
    peak = greatest if abs(greatest[1]) >= abs(least[1]) else least

    window = _window(skews, changes, threshold, settled)
    width = window[1] - window[0] if window else 0.0
    ends = (changes[0], changes[-1])
    closed = abs(ends[0] - settled) <= threshold and abs(ends[1]) <= threshold
    return Summary(greatest, least, peak, window, width, ends, closed, (skews[0], skews[-1]), threshold,
                   settled)


def not_closed_note(summary):
    """A sentence naming the ends whose delay change lies more than the threshold from where it settles."""
    if summary.closed:
        return None
    parts = []
    for name, skew, change, level in zip(("low", "high"), summary.span, summary.ends, (summary.settled, 0.0)):
        if abs(change - level) > summary.threshold:
            part = f"{change * 1e12:.2f} ps at the {name} end ({_ps(skew)})"
            if level:
                part += f", {(change - level) * 1e12:+.2f} ps from its settled {level * 1e12:.2f} ps"
            parts.append(part)
    return "not closed: delay change " + " and ".join(parts)
