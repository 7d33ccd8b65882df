import math
from dataclasses import dataclass

from irlpi.char.cells import when
from irlpi.char.circuit import (
    OPPOSITE, START, bias_source, circuit, edge_pair_source, ramp, ramp_parameters, require_side_state,
    side_state)
from irlpi.char.delay import energy_unit, internal_energy, worst
from irlpi.errors import SimulationError
from irlpi.spice.deck import alter, farads, fill, seconds
from irlpi.spice.runner import Point, Sweep

CHARGE_SLEW = 20e-12
CHARGE_SETTLE = 200e-12
CHARGE_STEP = 1e-12
BIAS_FREQUENCY = 1e6
PIN_LOAD = 1.44e-15
QUIET_FRACTION = 0.1


@dataclass
class PinCapacitance:
    pin: str
    rise: float
    fall: float
    states: dict

    @property
    def capacitance(self):
        return max(self.rise, self.fall)


@dataclass
class PinPower:
    pin: str
    when: str
    slews: tuple
    rise: list
    fall: list


def pin_sweep(corner, cell, ports, netlist, pin, slews):
    """Charge into the pin and energy from the supply, for each side state, edge and slew.

    Each measured edge follows an opposite edge of the same pin, so that a node
    that floats in the side state holds the charge a real edge leaves on it.
    The DC operating point under an .ic puts such a node at its leakage
    balance instead, and an edge from there pays to restore it.
    """
    header = corner.header
    text = circuit(corner, cell, ports, netlist, f"charge of {pin}", waveforms={pin: edge_pair_source})
    points = []
    for number, condition in enumerate(cell.side_states[pin]):
        require_side_state(cell, condition, (pin,))
        for edge in ("rise", "fall"):
            for slew in slews:
                slew_time = slew * header.time_unit
                prior_ramp = ramp(corner, slew_time, OPPOSITE[edge])
                start = START + prior_ramp + CHARGE_SETTLE
                stop = start + ramp(corner, slew_time, edge) + CHARGE_SETTLE
                parameters = ramp_parameters(pin, corner, slew_time, edge, start)
                parameters.update({f"prior_{pin}": seconds(START), f"prior_ramp_{pin}": seconds(prior_ramp),
                                   "load": farads(PIN_LOAD)})
                parameters.update(side_state(condition))
                if condition.storage == pin:
                    parameters["storage"] = parameters[f"to_{pin}"]
                block = fill("charge", alter=alter(parameters), step=seconds(CHARGE_STEP / 2),
                             stop=seconds(stop), max_step=seconds(CHARGE_STEP), end=seconds(stop - CHARGE_STEP),
                             pin=pin, output=cell.outputs[0], start=seconds(start))
                points.append(Point((edge, number, slew), block, ("charge", "supply", "vstart", "vend"),
                                    {"duration": stop - CHARGE_STEP - start}))
    return Sweep(f"{cell.name} {pin} charge", text, points,
                 save=(f"i(v{pin})", f"v({pin})", "i(vdd)", f"v({cell.outputs[0]})"))


def charge_capacitance(charge, edge, vdd, label):
    """Charge into the pin over the swing; the source's current flows out of the pin when it rises."""
    delivered = -charge if edge == "rise" else charge
    if delivered <= 0:
        raise SimulationError(f"{label}: the pin gave back charge on its {edge} ({charge:.3g} C)")
    return delivered / vdd


def _checked(sweep, cell, pin, corner):
    """Each run with its figures; a run of a power state whose output switched fails."""
    vdd = corner.vdd
    for index, point in enumerate(sweep.points):
        edge, number, slew = point.value
        condition = cell.side_states[pin][number]
        label = f"{sweep.label} {edge} at {slew:g} ps in side state {number}"
        if index not in sweep.results:
            raise SimulationError(f"{label}: no result")
        figures = sweep.results[index]
        if condition.power and abs(figures["vend"] - figures["vstart"]) > QUIET_FRACTION * vdd:
            raise SimulationError(f"{label}: the output switched, so the side state is not a quiet one")
        yield point, condition, figures, label


def pin_capacitance(sweep, cell, pin, corner, slew=CHARGE_SLEW):
    """Charge over swing at one slew, the largest over the side states."""
    header = corner.header
    per_edge = {"rise": [], "fall": []}
    for point, _, figures, label in _checked(sweep, cell, pin, corner):
        edge, number, point_slew = point.value
        if abs(point_slew * header.time_unit - slew) > 1e-15:
            continue
        value = charge_capacitance(figures["charge"], edge, corner.vdd, label)
        per_edge[edge].append((number, value / header.capacitance_unit))
    rise_state, rise = worst(per_edge["rise"])
    fall_state, fall = worst(per_edge["fall"])
    return PinCapacitance(pin, rise, fall, {"rise": rise_state, "fall": fall_state})


def pin_power(sweep, cell, pin, corner, slews, leakage):
    """Internal energy of each quiet side state against input slew, less the DC leakage of the state
    before the edge, leakage(levels, storage) in watts."""
    header = corner.header
    energies = {}
    for point, condition, figures, _ in _checked(sweep, cell, pin, corner):
        if not condition.power:
            continue
        edge, number, slew = point.value
        before = 0 if edge == "rise" else 1
        storage = before if condition.storage == pin else condition.storage
        static = leakage(condition.inputs | {pin: before}, storage)
        energy = internal_energy(figures, corner.vdd, point.extra["duration"], False, static)
        energies[(number, edge, slew)] = energy / energy_unit(header)
    powers = []
    for number, condition in enumerate(cell.side_states[pin]):
        if condition.power:
            powers.append(PinPower(pin, when(cell, condition), tuple(slews),
                                   [energies[(number, "rise", slew)] for slew in slews],
                                   [energies[(number, "fall", slew)] for slew in slews]))
    return powers


def bias_sweep(corner, cell, ports, netlist, pin, condition, count=141):
    """Small-signal capacitance of a pin at biases spread evenly over the supply.

    The Miller peak at the first stage's threshold is a few tens of mV wide, so
    the biases lie 5 mV apart; at 25 mV the mean came out 12 percent high.
    """
    text = circuit(corner, cell, ports, netlist, f"small-signal capacitance of {pin}",
                   waveforms={pin: bias_source})
    require_side_state(cell, condition, (pin,))
    points = []
    for step in range(count):
        bias = corner.vdd * step / (count - 1)
        parameters = {"bias": f"{bias:.6g}", "load": farads(PIN_LOAD)}
        parameters.update(side_state(condition))
        block = fill("bias", alter=alter(parameters), frequency=f"{BIAS_FREQUENCY:g}", pin=pin)
        points.append(Point(bias, block, ("current",)))
    return Sweep(f"{cell.name} {pin} small signal", text, points)


def average_capacitance(sweep, corner):
    """Mean of C(V) over the swing by the trapezoid rule, which equals charge over swing."""
    biases = [point.value for point in sweep.points]
    values = []
    for index, point in enumerate(sweep.points):
        if index not in sweep.results:
            raise SimulationError(f"{sweep.label} at {point.value:g} V: no result")
        values.append(abs(sweep.results[index]["current"]) / (2 * math.pi * BIAS_FREQUENCY))
    area = sum((biases[index + 1] - biases[index]) * (values[index] + values[index + 1]) / 2
               for index in range(len(values) - 1))
    return area / (biases[-1] - biases[0]) / corner.header.capacitance_unit
