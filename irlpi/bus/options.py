from irlpi.bus.geometry import MAX_AGGRESSORS
from irlpi.errors import IrlpiError


def aggressor_count(aggressors):
    if aggressors % 2 or not 0 <= aggressors <= MAX_AGGRESSORS:
        raise IrlpiError(f"--aggressors {aggressors}: a bus has an even count from 0 to {MAX_AGGRESSORS}")
    return aggressors


def aggressor_indices(aggressors, active):
    """The switching aggressors by wire index; wires run 0 to aggressors with the victim in the middle."""
    victim = aggressors // 2
    seen = []
    for index in active:
        if not 0 <= index <= aggressors:
            raise IrlpiError(f"--active {index}: the bus has wires 0 to {aggressors} only")
        if index == victim:
            raise IrlpiError(f"--active {index}: wire {victim} is the victim, not an aggressor")
        if index in seen:
            raise IrlpiError(f"--active {index} is given twice")
        seen.append(index)
    return tuple(seen)
