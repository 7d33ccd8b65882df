import math
import re

from irlpi.errors import SimulationError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
MARKER = re.compile(r"^irlpi point (\d+)(?:\s+(\S+))?\s*$")
FAILURE = re.compile(
    r"\berror\b|\bfailed\b|too small|aborted|singular matrix|no convergence|not found|"
    r"unknown (?:subckt|model|parameter)|could not",
    re.IGNORECASE)
# notes on the kit's model cards, and operating-point homotopy steps that a later
# step recovers (a lost operating point still ends in an error); every other warning stops the run
HARMLESS = (
    re.compile(r"^Warning: Model issue on line \d+"),
    re.compile(r"^\s*\.model \S+ bsimcmg"),
    re.compile(r"^unrecognized parameter \((version|coremod|capmod|nseg)\) - ignored$"),
    re.compile(r"^Warning: (Dynamic gmin|True gmin|source) stepping failed$"),
)


STEP_START = re.compile(r"^Note: (Starting (dynamic gmin|true gmin|source) stepping|Transient op started)")
STEP_DONE = re.compile(r"^Note: ((Dynamic gmin|True gmin|Source) stepping completed|Transient op finished successfully)")
STEP_WARNING = re.compile(r"singular matrix", re.IGNORECASE)
MEASURE_NAME = re.compile(r"\bmeas(?:ure)?\s+(?:tran\s+|ac\s+|dc\s+)?(\w+)\s", re.IGNORECASE)


def problems(text, optional=()):
    """Lines that void a run.

    A singular-matrix warning raised before or inside an operating-point
    homotopy step (gmin or source stepping, transient op) is dropped once a
    step reports success. A failed
    measurement of a name in optional is not a problem; its value is missing.
    """
    found = []
    recovering = []
    for line in text.splitlines():
        stripped = line.strip()
        if STEP_START.match(stripped):
            continue
        if STEP_DONE.match(stripped):
            recovering = []
            continue
        if any(pattern.match(stripped) for pattern in HARMLESS):
            continue
        measure = MEASURE_NAME.search(stripped)
        if measure and measure.group(1).lower() in optional and (
                "failed" in stripped.lower() or "out of interval" in stripped):
            continue
        if FAILURE.search(stripped) or stripped.lower().startswith("warning"):
            if stripped.startswith("Warning") and STEP_WARNING.search(stripped):
                recovering.append(stripped)
            else:
                found.append(stripped)
    return found + recovering


def parse_points(text, wanted, optional=None, keys=None, labels=None):
    """Split ngspice output at the point markers and read each point's figures.

    wanted maps a point number to the names it must print, and optional to the
    names that may fail to measure. keys maps a point number to the cache key
    that its marker must carry, so a log of another deck is never read as this
    one. A point with a failure line, a missing name, a foreign or repeated
    marker or a value that is not a finite number raises SimulationError
    naming the point, by its entry in labels where it has one.
    """
    optional = optional or {}
    keys = keys or {}
    labels = labels or {}
    sections, marked = _sections(text)
    results = {}
    for point, names in wanted.items():
        label = labels.get(point, point)
        if point not in sections:
            raise SimulationError(f"point {label}: ngspice never reached it")
        if point in keys and marked[point] != keys[point]:
            found = f"key {marked[point]}" if marked[point] else "no key"
            raise SimulationError(f"point {label}: the log's marker carries {found}, "
                                  f"not the key {keys[point]} of the deck that was run")
        body = "\n".join(sections[point])
        allowed = {name.lower() for name in optional.get(point, ())}
        trouble = problems(body, allowed)
        if trouble:
            raise SimulationError(f"point {label}: {trouble[0]}")
        # ngspice prints vector names in lower case
        accepted = {name.lower(): name for name in names + tuple(optional.get(point, ()))}
        values = {}
        for line in sections[point]:
            match = FIGURE.match(line)
            if not match or match.group(1).lower() not in accepted:
                continue
            name = accepted[match.group(1).lower()]
            if name not in values:
                values[name] = _number(match.group(2), label, name)
        missing = [name for name in names if name not in values]
        if missing:
            raise SimulationError(f"point {label}: no value printed for {', '.join(missing)}")
        results[point] = values
    return results


def _sections(text):
    """Lines after each point marker, and the key that each marker carries."""
    sections = {}
    marked = {}
    current = None
    for line in text.splitlines():
        marker = MARKER.match(line.strip())
        if marker:
            current = int(marker.group(1))
            if current in sections:
                raise SimulationError(f"point {current}: its marker appears twice in the log")
            sections[current] = []
            marked[current] = marker.group(2)
            continue
        if current is not None:
            sections[current].append(line)
    return sections, marked


def _number(text, point, name):
    try:
        value = float(text.rstrip(","))
    except ValueError:
        raise SimulationError(f"point {point}: {name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"point {point}: {name} = {text}")
    return value


NODE_VOLTAGE = re.compile(r"^\.ic v\((\S+)\) = (\S+)$")


def parse_state(text, label):
    """Node voltages from the .ic lines that wrnodev writes, as v(NODE) figures; any other line fails."""
    figures = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = NODE_VOLTAGE.match(line.strip())
        if not match:
            raise SimulationError(f"point {label}: unreadable node voltage line '{line[:80]}'")
        figures[f"v({match.group(1)})"] = _number(match.group(2), label, match.group(1))
    if not figures:
        raise SimulationError(f"point {label}: ngspice wrote no node voltages")
    return figures
