import numpy as np

from irlpi.errors import IrlpiError
from irlpi.reduce.driver import crossing

# time step as a share of the pin's own 10 to 90 percent time
STEPS_PER_EDGE = 400


def follow(times, progress, conductance, capacitance, nodes, stop, step=None):
    """Node progress of a linear RC network whose node 0 follows a given waveform.

    times and progress give node 0 (seconds, and volts from the rail it leaves),
    starting at rest. The others are stepped by the trapezoidal rule on a fixed
    step until every node in nodes has passed stop (volts). A waveform that ends
    before then is an error, because the pin beyond it is unknown.
    """
    times = np.asarray(times, dtype=float)
    progress = np.asarray(progress, dtype=float)
    if times.ndim != 1 or times.shape != progress.shape or len(times) < 2 or np.any(np.diff(times) <= 0):
        raise IrlpiError("the pin waveform needs two or more points at increasing times")
    if progress[0] != 0:
        raise IrlpiError(f"the pin waveform starts {progress[0]:.4g} V off its rail, not at rest")
    conductance = np.asarray(conductance, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    size = len(capacitance)
    nodes = list(nodes)
    if any(not 0 < node < size for node in nodes):
        raise IrlpiError(f"nodes {nodes} must lie between 1 and {size - 1}")
    if step is None:
        step = _edge_time(times, progress) / STEPS_PER_EDGE

    # trapezoidal update of the free nodes
    rest = slice(1, None)
    storage = capacitance[rest, rest] / step
    inner = conductance[rest, rest] / 2
    propagate = np.linalg.solve(storage + inner, storage - inner)
    inject = np.linalg.solve(storage + inner, np.column_stack([conductance[rest, 0] / 2, capacitance[rest, 0] / step]))

    # stepping
    count = int(np.floor((times[-1] - times[0]) / step))
    grid = times[0] + step * np.arange(count + 1)
    pin = np.interp(grid, times, progress)
    state = np.zeros(size - 1)
    picked = [node - 1 for node in nodes]
    out = [state[picked]]
    for index in range(1, count + 1):
        before, after = pin[index - 1], pin[index]
        state = propagate @ state - inject @ np.array([before + after, after - before])
        out.append(state[picked])
        if np.all(state[picked] >= stop):
            return grid[:index + 1], pin[:index + 1], np.array(out)
    short = ", ".join(f"node {node} at {value:.4g} V" for node, value in zip(nodes, state[picked]))
    raise IrlpiError(f"the pin waveform ends at {times[-1]:.4g} s before the network passes {stop:.4g} V ({short})")


def _edge_time(times, progress):
    top = progress.max()
    if not top > 0:
        raise IrlpiError("the pin waveform never leaves its rail")
    return crossing(times, progress, 0.9 * top) - crossing(times, progress, 0.1 * top)
