import math
from dataclasses import dataclass

from irlpi.errors import IrlpiError
from irlpi.liberty.table import OffTableError

# settling: relative change between steps, and steps allowed
SETTLED = 1e-3
STEPS = 20


@dataclass(frozen=True)
class Ceff:
    """Effective capacitance (F) with the table delay and transition there (s) and the steps it took."""
    capacitance_f: float
    delay_s: float
    transition_s: float
    steps: int
    history_f: tuple


def ramp_share(pi, ramp_s, level):
    """Charge into the pi while a ramp of ramp_s seconds reaches level of its swing, as capacitance.

    The near capacitor follows the ramp. The far one lags through the resistance,
    so it holds C far (1 - tau / t (1 - exp(-t / tau))) of its share at time t.
    """
    if not (ramp_s > 0 and 0 < level < 1):
        raise IrlpiError(f"a ramp of {ramp_s:g} s to {level:g} of the swing has no charge share")
    elapsed = level * ramp_s
    constant = pi.resistance_ohm * pi.far_f
    ratio = constant / elapsed
    # small ratios lose the far share to rounding, large ones the whole bracket
    lag = ratio * -math.expm1(-1 / ratio)
    return pi.near_f + pi.far_f * (1 - lag)


def effective_capacitance(pi, delay_table, transition_table, slew, conventions, edge):
    """Ceff of the pi against a cell's NLDM delay and transition tables at an input slew (library units).

    The iteration starts at the total capacitance. Each step reads the delay and
    transition there, and the charge of a ramp of that transition up to the delay
    threshold gives the next value.
    """
    unit = conventions.capacitance_unit
    loads = delay_table.index_2
    total = pi.total_f / unit
    if total > loads[-1]:
        raise IrlpiError(f"net of {total:.4g} library units lies beyond the load index, whose last value is "
                         f"{loads[-1]:g}; the library needs a load of {total:.4g}")
    if (delay_table.index_1, delay_table.index_2) != (transition_table.index_1, transition_table.index_2):
        raise IrlpiError("the delay and transition tables have different grids")
    span = edge.upper_level - edge.lower_level
    value = pi.total_f
    history = [value]

    def read(step, capacitance):
        try:
            return (delay_table.lookup(slew, capacitance / unit) * conventions.time_unit,
                    transition_table.lookup(slew, capacitance / unit) * conventions.time_unit)
        except OffTableError as error:
            raise IrlpiError(f"Ceff step {step} at {capacitance / unit:.4g} library units: {error}") from None

    # iteration
    for step in range(1, STEPS + 1):
        _, transition = read(step, value)
        following = ramp_share(pi, transition * conventions.slew_derate / span, edge.delay_level)
        history.append(following)
        if abs(following - value) < SETTLED * value:
            return Ceff(following, *read(step, following), step, tuple(history))
        value = following
    raise IrlpiError(f"Ceff has not settled after {STEPS} steps: "
                     f"{', '.join(f'{item / unit:.4g}' for item in history[-3:])} library units")
