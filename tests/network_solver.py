import math
from dataclasses import dataclass

import numpy as np

from irlpi.errors import IrlpiError

# trapezoidal steps per ramp and per time constant, and the stop time in time constants
STEPS_PER_RAMP = 50
STEPS_PER_TIME_CONSTANT = 1000
STOP_TIME_CONSTANTS = 12
DIRECTIONS = ("rise", "fall")


@dataclass(frozen=True)
class Response:
    """Node voltages of a network on a unit swing, sampled at times."""
    times: np.ndarray
    voltages: dict
    step: float


def low_frequency_capacitance(network):
    """Charge per volt that node 0 draws at low frequency, in farads.

    With node 0 held at 1 V in DC, the first moment of its admittance is the
    capacitance that the victim presents to its driver.
    """
    count = len(network.names)
    rest = np.arange(1, count)
    conductance = network.conductance
    steady = np.zeros(count)
    steady[0] = 1.0
    steady[rest] = _solve(conductance[np.ix_(rest, rest)], -conductance[rest, 0], network.label)

    # first order: the remaining nodes take no current from outside
    first = np.zeros(count)
    first[rest] = _solve(conductance[np.ix_(rest, rest)], -(network.capacitance @ steady)[rest], network.label)
    return float((conductance @ first + network.capacitance @ steady)[0])


def ramp_response(network, driver_ohm, ramp_s, direction="rise", watch=None, step_s=None, stop_s=None):
    """The network driven at node 0 by an ideal unit ramp behind driver_ohm, from its DC state."""
    if not (math.isfinite(driver_ohm) and driver_ohm > 0):
        raise IrlpiError(f"driver resistance must be positive, not {driver_ohm}")
    if not (math.isfinite(ramp_s) and ramp_s > 0):
        raise IrlpiError(f"input ramp must be positive, not {ramp_s}")
    if direction not in DIRECTIONS:
        raise IrlpiError(f"direction {direction!r} is not rise or fall")
    time_constant = (driver_ohm + network.wire_ohm) * low_frequency_capacitance(network)
    step, stop = _timing(time_constant, (ramp_s,), ramp_s, step_s, stop_s)

    count = math.ceil(stop / step - 1e-9)
    times = np.arange(count + 1) * step
    source = np.clip(times / ramp_s, 0.0, 1.0)
    if direction == "fall":
        source = 1.0 - source
    added = np.zeros_like(network.conductance)
    added[0, 0] = 1.0 / driver_ohm
    injection = source / driver_ohm
    start = _solve(network.conductance + added, _unit(len(network.names)) * injection[0], network.label)
    voltages = _integrate(network, added, injection, start, step, _watched(network, watch))
    return Response(times, voltages, step)


def current_response(network, times_s, currents_a, watch=None, step_s=None, stop_s=None, start_level=0.0):
    """The network driven by a piecewise-linear current into node 0.

    The victim's nodes start at start_level and every other node at 0 V,
    which is a DC state because the victim has no path to ground of its own.
    """
    times_s = np.asarray(times_s, dtype=float)
    currents_a = np.asarray(currents_a, dtype=float)
    if times_s.ndim != 1 or times_s.shape != currents_a.shape or times_s.size < 2:
        raise IrlpiError("a current waveform needs matching times and currents, two points at least")
    if times_s[0] != 0 or np.any(np.diff(times_s) <= 0) or not np.all(np.isfinite(currents_a)):
        raise IrlpiError("current waveform times must start at 0 and rise, and currents must be finite")
    if np.any(network.conductance[: network.far + 1].sum(axis=1) > 1e-12 * np.abs(network.conductance).max()):
        raise IrlpiError(f"{network.label}: the victim has a DC path to ground, so it has no rest state "
                         f"at {start_level:g} V for a current drive")
    time_constant = network.wire_ohm * low_frequency_capacitance(network)
    shortest = float(np.diff(times_s).min())
    step, stop = _timing(time_constant, (shortest,), float(times_s[-1]), step_s, stop_s)

    count = math.ceil(stop / step - 1e-9)
    times = np.arange(count + 1) * step
    injection = np.interp(times, times_s, currents_a, right=currents_a[-1])
    start = np.zeros(len(network.names))
    start[: network.far + 1] = start_level
    voltages = _integrate(network, np.zeros_like(network.conductance), injection, start, step,
                          _watched(network, watch))
    return Response(times, voltages, step)


def edge_figures(response, name, direction, reference_s=0.0, lower=0.1, upper=0.9, derate=1.0):
    """Delay from reference_s to the last mid-swing crossing, and the slew around it over the derate."""
    if direction not in DIRECTIONS:
        raise IrlpiError(f"direction {direction!r} is not rise or fall")
    if name not in response.voltages:
        raise IrlpiError(f"node {name} was not watched")
    times, values = response.times, response.voltages[name]
    if direction == "fall":
        values = 1.0 - values
    middle = _crossing(times, values, 0.5, name, last=True)
    first = _crossing(times[times <= middle], values[times <= middle], lower, name, last=True)
    after = times >= middle
    second = _crossing(times[after], values[after], upper, name, last=False)
    return {"delay": middle - reference_s, "slew": (second - first) / derate}


def _integrate(network, added, injection, start, step, watched):
    """Trapezoidal rule, (2C/h + G) v' = (2C/h - G) v + e0 (s + s'), for a source at node 0."""
    storage = 2.0 * network.capacitance / step
    conductance = network.conductance + added
    forward = storage + conductance
    propagate = _solve(forward, storage - conductance, network.label)
    inject = _solve(forward, _unit(len(network.names)), network.label)

    indices = list(watched.values())
    samples = np.empty((len(injection), len(indices)))
    voltage = np.array(start, dtype=float)
    samples[0] = voltage[indices]
    for index in range(len(injection) - 1):
        voltage = propagate @ voltage + inject * (injection[index] + injection[index + 1])
        samples[index + 1] = voltage[indices]
    return {name: samples[:, column].copy() for column, name in enumerate(watched)}


def _timing(time_constant, intervals, source_end, step_s, stop_s):
    for label, value in (("time step", step_s), ("stop time", stop_s)):
        if value is not None and not (math.isfinite(value) and value > 0):
            raise IrlpiError(f"{label} must be positive, not {value}")
    if not time_constant > 0:
        raise IrlpiError(f"the network's time constant is {time_constant:.3g} s; it has no capacitance to drive")
    stop = source_end + STOP_TIME_CONSTANTS * time_constant if stop_s is None else stop_s
    if step_s is not None:
        return step_s, stop
    step = min(min(intervals) / STEPS_PER_RAMP, time_constant / STEPS_PER_TIME_CONSTANT)
    # a whole number of steps per source interval keeps its corners on samples
    return intervals[0] / math.ceil(intervals[0] / step), stop


def _watched(network, watch):
    names = watch or (network.names[0], network.names[network.far])
    return {name: network.index(name) for name in names}


def _unit(count):
    vector = np.zeros(count)
    vector[0] = 1.0
    return vector


def _solve(matrix, right, label):
    try:
        return np.linalg.solve(matrix, right)
    except np.linalg.LinAlgError:
        raise IrlpiError(f"{label}: singular nodal matrix; a node has no path to its driver or to ground") from None


def _crossing(times, values, level, name, last):
    above = values >= level
    changes = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    if not changes.size:
        raise IrlpiError(f"node {name} never crosses {level:g} of its swing")
    index = changes[-1] if last else changes[0]
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]))
