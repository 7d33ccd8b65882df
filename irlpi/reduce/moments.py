import math
from dataclasses import dataclass

import numpy as np

from irlpi.errors import IrlpiError

# moments y0 to y3 of the driving-point admittance
COUNT = 4


@dataclass(frozen=True)
class Pi:
    """The O'Brien and Savarino pi model: near capacitance, series resistance and far capacitance (SI)."""
    near_f: float
    resistance_ohm: float
    far_f: float

    @property
    def total_f(self):
        return self.near_f + self.far_f

    def matrices(self):
        """Nodal conductance and capacitance, near node first."""
        conductance = 1 / self.resistance_ohm
        return (np.array([[conductance, -conductance], [-conductance, conductance]]),
                np.diag([self.near_f, self.far_f]))


def admittance_moments(conductance, capacitance, count=COUNT):
    """Moments y0, y1, ... of the admittance that node 0 of a linear RC network drives.

    Node 0 is held at one volt and every other node follows. With the others'
    voltages written as a power series in s, order k solves
    G m_k = -C m_(k-1), and y_k collects the current into node 0.
    """
    conductance = np.asarray(conductance, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if conductance.ndim != 2 or conductance.shape != capacitance.shape or conductance.shape[0] != conductance.shape[1]:
        raise IrlpiError(f"conductance {conductance.shape} and capacitance {capacitance.shape} must be square "
                         f"matrices of one size")
    if len(conductance) < 2:
        raise IrlpiError("a network needs a node besides the driven one")
    for name, matrix in (("conductance", conductance), ("capacitance", capacitance)):
        scale = np.max(np.abs(matrix)) if np.all(np.isfinite(matrix)) else np.nan
        if not np.isfinite(scale):
            raise IrlpiError(f"the {name} matrix holds a value that is not finite")
        if not np.allclose(matrix, matrix.T, rtol=0, atol=1e-12 * scale):
            raise IrlpiError(f"the {name} matrix is not symmetric")
    rest = slice(1, None)
    inner = conductance[rest, rest]
    try:
        factor = np.linalg.cholesky(inner)
    except np.linalg.LinAlgError:
        raise IrlpiError("the network has a node without a resistive path to the driven node or ground") from None

    def solve(vector):
        return np.linalg.solve(factor.T, np.linalg.solve(factor, vector))

    # moments order by order
    previous = solve(-conductance[rest, 0])
    moments = [conductance[0, 0] + conductance[0, rest] @ previous]
    for order in range(1, count):
        drive = -capacitance[rest, rest] @ previous - (capacitance[rest, 0] if order == 1 else 0.0)
        following = solve(drive)
        moments.append((capacitance[0, 0] if order == 1 else 0.0) + conductance[0, rest] @ following
                       + capacitance[0, rest] @ previous)
        previous = following
    return tuple(float(moment) for moment in moments)


def pi_model(moments):
    """The pi whose admittance has the moments y1, y2 and y3 of moments (y0 first, and zero)."""
    if len(moments) < 4:
        raise IrlpiError(f"a pi needs the moments y0 to y3, not {len(moments)} of them")
    direct, first, second, third = moments[:4]
    if not all(math.isfinite(moment) for moment in (direct, first, second, third)):
        raise IrlpiError("a moment is not finite")
    if not (first > 0 and second < 0 and third > 0):
        raise IrlpiError(f"moments y1 {first:.4g}, y2 {second:.4g}, y3 {third:.4g} do not have the signs of "
                         f"an RC load (+, -, +)")
    # a load with a resistive path to ground draws current at DC, which a pi cannot hold
    if abs(direct) > 1e-9 * first ** 2 / -second:
        raise IrlpiError(f"y0 is {direct:.4g} S, so the network has a resistive path to ground")
    far = second ** 2 / third
    near = first - far
    resistance = -third ** 2 / second ** 3
    if not near > 0:
        raise IrlpiError(f"the pi's near capacitance is {near:.4g} F; the moments give no positive pi")
    return Pi(near, resistance, far)
