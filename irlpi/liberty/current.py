from dataclasses import dataclass
from pathlib import Path

from irlpi.errors import InputError, IrlpiError

# fractions of the output swing at which each transient's load current is sampled.
# Samples at fixed voltages are dense where the current is large and give the same
# points on any machine, where the engine's own time steps would not.
SWING_FRACTIONS = (0.002, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.55,
                   0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.92, 0.94, 0.95, 0.96, 0.97, 0.98, 0.99, 0.995)
SIGN = {"rise": 1.0, "fall": -1.0}
# a vector's charge must lie within this share of the load times the supply
CHARGE_TOLERANCE = 0.01
LEFT_OUT = "output_current_{direction} of {related} to {pin} left out: "


@dataclass(frozen=True)
class CurrentVector:
    """The output current of one transient, in library units.

    Times run from the start of the input ramp, and reference_time is the input's
    threshold crossing on the same axis. A rising output sources current into its
    load (positive) and a falling one sinks it (negative).
    """
    slew: float
    load: float
    reference_time: float
    times: tuple
    currents: tuple

    def charge(self):
        """Trapezoidal integral of the current over the sampled times."""
        total = 0.0
        for index in range(1, len(self.times)):
            step = self.times[index] - self.times[index - 1]
            total += 0.5 * (self.currents[index] + self.currents[index - 1]) * step
        return total


def charge_share(vector, direction, header):
    """The vector's charge over the load times the supply, positive for either edge."""
    charge = vector.charge() * header.current_unit * header.time_unit
    full = vector.load * header.capacitance_unit * header.voltage * header.voltage_unit
    return SIGN[direction] * charge / full


def charge_misses(table, header):
    """(slew, load, share) of every vector whose charge misses the load times the supply."""
    misses = []
    for (slew, load), vector in sorted(table.vectors.items()):
        share = charge_share(vector, table.direction, header)
        if abs(share - 1.0) > CHARGE_TOLERANCE:
            misses.append((slew, load, share))
    return misses


def check_vector(vector, direction, label):
    """Refuse a vector whose axis is short or not increasing, or whose current has the wrong sign."""
    if len(vector.times) < 2 or len(vector.times) != len(vector.currents):
        raise IrlpiError(f"{label}: {len(vector.times)} times and {len(vector.currents)} currents")
    if any(later <= earlier for earlier, later in zip(vector.times, vector.times[1:])):
        raise IrlpiError(f"{label}: time axis is not increasing")
    wrong = [current for current in vector.currents if current * SIGN[direction] <= 0]
    if wrong:
        raise IrlpiError(f"{label}: a {direction} current of {wrong[0]:g} has the wrong sign")


@dataclass(frozen=True)
class CurrentTable:
    """Every vector of one output edge of an arc, on the arc's slew and load index."""
    direction: str
    slews: tuple
    loads: tuple
    vectors: dict

    def __post_init__(self):
        missing = [(slew, load) for slew in self.slews for load in self.loads if (slew, load) not in self.vectors]
        if missing:
            raise IrlpiError(f"output_current_{self.direction} has no vector at slew {missing[0][0]:g} "
                             f"and load {missing[0][1]:g}")
        for slew in self.slews:
            references = {self.vectors[(slew, load)].reference_time for load in self.loads}
            if len(references) > 1:
                raise IrlpiError(f"output_current_{self.direction} vectors at slew {slew:g} differ "
                                 f"in reference_time")

    def vector(self, slew, load):
        return self.vectors[(slew, load)]


def banner_notes(path):
    """The lines of the comment that opens a written library."""
    text = Path(path).read_text(errors="replace")
    if not text.startswith("/*"):
        return []
    return [line.strip() for line in text[2:text.find("*/")].splitlines() if line.strip()]


def banner_run(path):
    """The run that the banner of a written library names."""
    runs = [line.split()[1] for line in banner_notes(path) if line.startswith("run ")]
    if not runs:
        raise InputError("the library banner names no run", path)
    return runs[0]


def left_out_note(notes, direction, related, pin):
    """The banner note that says an edge's vectors were left out, or None."""
    start = LEFT_OUT.format(direction=direction, related=related, pin=pin)
    return next((line for line in notes if line.startswith(start)), None)
