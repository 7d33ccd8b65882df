import math
from bisect import bisect_right

import numpy as np

from irlpi.errors import IrlpiError
from irlpi.liberty.table import OffTableError
from irlpi.reduce.follow import STEPS_PER_EDGE, follow

# the ramp source is held at the rail for this many time constants of the load after it ends
SETTLE_CONSTANTS = 30
# bisection steps of the resistance fit
FIT_STEPS = 60


def ramp_wave(start, ramp, swing, end):
    """A saturated ramp from start lasting ramp seconds (a step when zero), held to end."""
    if ramp == 0:
        return np.array([start, np.nextafter(start, np.inf), end]), np.array([0.0, swing, swing])
    return np.array([start, start + ramp, max(end, start + ramp * 1.001)]), np.array([0.0, swing, swing])


def ceff_ramp(ceff, edge, conventions, network, reference):
    """The textbook driver: the table's delay and transition at Ceff as a ramp into the network.

    Gives the ramp's start and length in seconds, and the far node's progress.
    """
    ramp = ceff.transition_s * conventions.slew_derate / (edge.upper_level - edge.lower_level)
    start = reference + ceff.delay_s - edge.delay_level * ramp
    end = start + ramp + SETTLE_CONSTANTS * _load_constant(network)
    times, progress = ramp_wave(start, ramp, edge.swing, end)
    return follow(times, progress, network.conductance, network.capacitance, [network.far],
                  edge.upper_level * edge.swing)


def thevenin(ceff, transition_table, slew, conventions, edge):
    """Resistance, ramp length and ramp start (s, from the input's threshold) of the Dartu, Menezes and Pileggi
    driver at Ceff: a ramp behind a resistance that gives the table's delay and transition into Ceff.

    The resistance makes the model's transition grow with load as the table's
    does at Ceff, the ramp length is fitted to the transition and the start to
    the delay.
    """
    unit = conventions.capacitance_unit
    loads = transition_table.index_2
    load = ceff.capacitance_f / unit
    if not loads[0] <= load <= loads[-1]:
        raise IrlpiError(f"Ceff {load:.4g} lies outside the load index ({loads[0]:g} to {loads[-1]:g})")
    position = min(bisect_right(loads, load) - 1, len(loads) - 2)
    below, above = loads[position], loads[position + 1]
    try:
        slope = ((transition_table.lookup(slew, above) - transition_table.lookup(slew, below))
                 * conventions.time_unit * conventions.slew_derate / ((above - below) * unit))
    except OffTableError as error:
        raise IrlpiError(f"driver resistance at Ceff: {error}") from None
    if not slope > 0:
        raise IrlpiError(f"transition falls with load at Ceff, so no driver resistance fits ({slope:.4g} s/F)")

    # a step behind the resistance gives the largest slope, R times the log of the thresholds' remainders
    # (ln 9 for 10 and 90 percent), and the smallest resistance; where the table grows faster than a step
    # the resistance stops at the step's, which alone gives the transition
    wanted = ceff.transition_s * conventions.slew_derate
    step_span = math.log((1 - edge.lower_level) / (1 - edge.upper_level))
    low, high = slope / step_span, wanted / (step_span * ceff.capacitance_f)
    if _model_slope(high, ceff.capacitance_f, wanted, edge) <= slope:
        low = high
    for _ in range(FIT_STEPS):
        middle = (low + high) / 2
        low, high = (middle, high) if _model_slope(middle, ceff.capacitance_f, wanted, edge) < slope \
            else (low, middle)
    resistance = (low + high) / 2
    ramp = _fit_ramp(resistance * ceff.capacitance_f, wanted, edge)
    start = ceff.delay_s - _lumped_time(resistance * ceff.capacitance_f, ramp, edge.delay_level)
    return resistance, ramp, start


def _model_slope(resistance, capacitance, wanted, edge):
    """Growth of the model's transition with load at a resistance, its ramp fitted to the transition."""
    constant = resistance * capacitance
    ramp = _fit_ramp(constant, wanted, edge)
    step = constant * 1e-4
    return resistance * (_lumped_between(constant + step, ramp, edge.lower_level, edge.upper_level)
                         - _lumped_between(constant - step, ramp, edge.lower_level, edge.upper_level)) / (2 * step)


def _fit_ramp(constant, wanted, edge):
    if _lumped_between(constant, 0.0, edge.lower_level, edge.upper_level) >= wanted:
        return 0.0
    low, high = 0.0, wanted / (edge.upper_level - edge.lower_level) * 4
    for _ in range(FIT_STEPS):
        middle = (low + high) / 2
        low, high = (middle, high) if _lumped_between(constant, middle, edge.lower_level, edge.upper_level) \
            < wanted else (low, middle)
    return (low + high) / 2


def _lumped_time(constant, ramp, level):
    """Time for a ramp of length ramp behind a time constant to bring a capacitor to level of the swing."""
    if ramp == 0:
        return -constant * math.log(1 - level)

    def share(time):
        if time <= ramp:
            return (time - constant * -math.expm1(-time / constant)) / ramp
        return 1 - constant * math.expm1(ramp / constant) * math.exp(-time / constant) / ramp

    low, high = 0.0, ramp + constant * 50
    for _ in range(FIT_STEPS * 2):
        middle = (low + high) / 2
        low, high = (middle, high) if share(middle) < level else (low, middle)
    return (low + high) / 2


def _lumped_between(constant, ramp, lower, upper):
    return _lumped_time(constant, ramp, upper) - _lumped_time(constant, ramp, lower)


def ramp_behind_resistance(resistance, ramp, start, edge, network, reference):
    """The far node's and the pin's progress with the Thevenin driver on the network's node 0."""
    size = len(network.capacitance) + 1
    conductance = np.zeros((size, size))
    capacitance = np.zeros((size, size))
    conductance[1:, 1:] = network.conductance
    capacitance[1:, 1:] = network.capacitance
    series = 1 / resistance
    conductance[0, 0] += series
    conductance[1, 1] += series
    conductance[0, 1] -= series
    conductance[1, 0] -= series
    begin = reference + start
    settling = _load_constant(network) + resistance * np.trace(network.capacitance)
    times, progress = ramp_wave(begin, ramp, edge.swing, begin + ramp + SETTLE_CONSTANTS * settling)
    step = (ramp + resistance * float(np.sum(network.capacitance))) / STEPS_PER_EDGE
    return follow(times, progress, conductance, capacitance, [1, network.far + 1], edge.upper_level * edge.swing,
                  step)


def _load_constant(network):
    return network.wire_ohm * float(np.sum(network.capacitance[np.diag_indices(len(network.capacitance))]))
