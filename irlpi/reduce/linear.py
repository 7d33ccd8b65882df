import math
from dataclasses import dataclass

import numpy as np

from irlpi.check.constraints import Bound, read_bound
from irlpi.check.pi_ceff import net_name
from irlpi.errors import IrlpiError, SimulationError
from irlpi.reduce.driver import drive
from irlpi.reduce.net import EDGES, edge_models, irlpi_figures, open_net, pi_pin, through_pi, transistor_figures
from irlpi.reduce.network import Network
from irlpi.spice.deck import fill, seconds
from irlpi.spice.runner import Engine, Point, Sweep

PICOSECOND = 1e-12
# agreement of the second simulation, the larger of the two. Both runs solve the same linear network from the
# same piecewise-linear source, numpy by the trapezoidal rule on steps near 1/400 of the edge and ngspice on a
# quarter of numpy's median step with every source corner a breakpoint. On the two default nets they parted by
# 0.015 ps and 0.002 percent at most, which is numpy's step error. A swapped edge moves the DFFHQNx1 pin delay
# by 47 ps, and a doubled current took 56 ps off the three-wire test case's
AGREEMENT = Bound(error_pct=0.01, error_ps=0.05)
# ngspice's largest step as a share of numpy's median step
STEP_SHARE = 1 / 4
# the run goes on this share of the waveform's length past its last sample, holding the last value, so that
# a crossing a hair later than numpy's still lands inside the run
OVERRUN = 0.05
# solver tolerances far below numpy's step error
OPTIONS = "reltol=1e-6 abstol=1e-15 vntol=1e-9 method=trap"
# current steps at breakpoints of the source are written as two corners this far apart
JUMP = 1e-18


@dataclass(frozen=True)
class Deck:
    """One playback: a source into a linear network, the node to measure and numpy's figures of that node."""
    direction: str
    name: str
    method: str
    where: str
    circuit: str
    block: str
    origin: float
    reference: float
    derate: float
    numpy: dict


@dataclass(frozen=True)
class Row:
    """One figure of one playback deck in ps: numpy, ngspice and the transistor cell on the whole bus.

    difference is ngspice less numpy, held to the agreement tolerance, and
    error is ngspice less the transistor cell, held to the bound. Only irlpi's
    figures are gated, as in check pi-ceff.
    """
    net: str
    edge: str
    deck: str
    method: str
    figure: str
    numpy: float
    ngspice: float
    transistor: float
    difference: float
    tolerance: float
    agreed: bool
    error: float
    limit: float
    passed: bool
    gate: bool


DECKS = {
    "pi_current": ("through_pi", "pin", "the Ceff source's current into the coupled pi"),
    "network_pin_wave": ("irlpi", "far", "the pi's pin waveform into the coupled network"),
    "network_current": ("irlpi", "pin", "the family driver's current into the coupled network"),
}
FIGURE_KEYS = ("delay", "transition")


def play_record(kit, corner_name, record_path, lib_folder, work, jobs, bound=None):
    """Rows of every playback deck of one bus record, both edges, on an engine of its own."""
    net = open_net(kit, corner_name, record_path, lib_folder, work, jobs)
    return playback(net, Engine(work, kit.osdi, jobs, progress=False), name=net_name(record_path), bound=bound)


def playback(net, engine, name=None, bound=None, directions=EDGES):
    """Rows of every playback deck of a net, both edges by default, run together on the engine."""
    name = name or net_name(net.path)
    bound = bound or read_bound(section="pi_ceff")
    decks = [deck for direction in directions for deck in edge_decks(net, direction)]
    return deck_rows(name, decks, run_decks(decks, engine, name), net.record, bound)


def deck_rows(name, decks, measured, record, bound):
    """Rows of decks and their measured figures, against the bus record's transistor figures."""
    rows = []
    for deck, figures in zip(decks, measured):
        truth = transistor_figures(record, deck.direction)
        for key in FIGURE_KEYS:
            figure = f"{deck.where}_{key}_ps"
            rows.append(compare(name, deck, figure, deck.numpy[figure], figures[figure], truth[figure], bound))
    return rows


def compare(name, deck, figure, numpy_value, ngspice_value, transistor_value, bound):
    """A row: ngspice against numpy at the agreement tolerance, and against the transistor cell at the bound."""
    difference = ngspice_value - numpy_value
    tolerance = AGREEMENT.limit(numpy_value, "ps")
    error = ngspice_value - transistor_value
    limit = bound.limit(transistor_value, "ps")
    return Row(name, deck.direction, deck.name, deck.method, figure, numpy_value, ngspice_value, transistor_value,
               difference, tolerance, abs(difference) <= tolerance, error, limit, abs(error) <= limit,
               deck.method == "irlpi")


def disagreements(rows):
    """Rows where ngspice and numpy part by more than the agreement tolerance."""
    return [row for row in rows if not row.agreed]


# numpy side

def pi_network(pi, label):
    conductance, capacitance = pi.matrices()
    return Network(label, ("near", "far"), conductance, capacitance, 1, pi.resistance_ohm)


def edge_decks(net, direction):
    """The three playback decks of one edge, each with numpy's figures of the node it measures."""
    models = edge_models(net, direction)
    edge, conventions = models.edge, models.conventions
    reference = models.driver.reference_time
    if not math.isclose(models.source.reference_time, reference, rel_tol=0, abs_tol=1e-18):
        raise IrlpiError(f"the Ceff source's reference time {models.source.reference_time:.6g} s is not the "
                         f"driver's {reference:.6g} s, so the figures would not share one origin")
    pi_times, pi_progress = pi_wave = pi_pin(models.source, models.pi, edge)
    pi_figures = through_pi(models.source, edge, pi_wave)
    figures = irlpi_figures(models.driver, models.source, models.pi, models.network, edge, pi_wave)
    pi = pi_network(models.pi, f"pi of the {models.network.label}")
    network = models.network

    # a) the Ceff source's current as it flowed into the pi
    times, currents = drawn_current(models.source, pi_times, pi_progress, pi.conductance, pi.capacitance)
    decks = [current_deck(direction, "pi_current", pi, times, currents, edge, conventions, reference, pi_figures)]

    # b) the pi's pin waveform into the whole network
    decks.append(voltage_deck(direction, "network_pin_wave", network, pi_times, pi_progress, edge, conventions,
                              reference, figures))

    # c) the family driver's current into the whole network
    response = drive(models.driver, network.conductance, network.capacitance, nodes=(0,))
    pin = edge.sign * (response.voltages[:, 0] - edge.start_rail)
    times, currents = drawn_current(models.driver, response.times, pin, network.conductance, network.capacitance)
    decks.append(current_deck(direction, "network_current", network, times, currents, edge, conventions, reference,
                              figures))
    return decks


def drawn_current(source, times, pin, conductance, capacitance):
    """Current magnitude into node 0 at each sample of a trapezoidal run of drive, from its pin waveform.

    The other nodes are stepped again on the run's own steps with node 0 given,
    which repeats drive's arithmetic, and row 0 gives each step's mean current.
    The sample currents follow from the first one, because the trapezoidal rule
    takes the mean of the currents at both ends of a step. At a breakpoint of
    the source the current steps, so the sample appears twice: the current
    just before, then the current the source gives there.
    """
    times = np.asarray(times, dtype=float)
    pin = np.asarray(pin, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    rest = slice(1, None)
    breakpoints = set(source.breakpoints)
    updates = {}
    state = np.zeros(len(capacitance) - 1)
    current = source.solve(times[0], 0.0, 0.0)[1]
    out_times, out_currents = [times[0]], [current]
    for index in range(1, len(times)):
        step = times[index] - times[index - 1]
        if step not in updates:
            storage = capacitance[rest, rest] / step
            inner = conductance[rest, rest] / 2
            updates[step] = np.linalg.solve(storage + inner, np.column_stack(
                [storage - inner, conductance[rest, 0] / 2, capacitance[rest, 0] / step]))
        update = updates[step]
        before, after = pin[index - 1], pin[index]
        following = update[:, :-2] @ state - update[:, -2] * (before + after) - update[:, -1] * (after - before)
        mean = (capacitance[0, 0] * (after - before) / step + capacitance[0, rest] @ (following - state) / step
                + conductance[0, 0] * (before + after) / 2 + conductance[0, rest] @ (following + state) / 2)
        current = 2 * mean - current
        state = following
        out_times.append(times[index])
        out_currents.append(current)
        if times[index] in breakpoints:
            current = source.solve(times[index], after, 0.0)[1]
            out_times.append(times[index] + JUMP)
            out_currents.append(current)
    return np.array(out_times), np.array(out_currents)


# decks

def current_deck(direction, name, network, times, currents, edge, conventions, reference, numpy):
    """The network driven at node 0 by a piecewise-linear current, from rest before the first sample."""
    origin = times[0] - JUMP
    points = [(0.0, 0.0)] + [(time - origin, edge.sign * current) for time, current in zip(times, currents)]
    source = f"iplay 0 {network.names[0]} {pwl(points)}"
    return _deck(direction, name, network, source, times, edge, conventions, origin, reference, numpy, set())


def voltage_deck(direction, name, network, times, progress, edge, conventions, reference, numpy):
    """The network with node 0 following a piecewise-linear voltage from its starting rail."""
    origin = times[0]
    points = [(time - origin, edge.start_rail + edge.sign * value) for time, value in zip(times, progress)]
    source = f"vplay {network.names[0]} 0 {pwl(points)}"
    return _deck(direction, name, network, source, times, edge, conventions, origin, reference, numpy,
                 {network.names[0]})


def _deck(direction, name, network, source, times, edge, conventions, origin, reference, numpy, driven):
    method, where, description = DECKS[name]
    node = network.names[0] if where == "pin" else network.names[network.far]
    span = times[-1] - origin
    max_step = float(np.median(np.diff(times))) * STEP_SHARE
    crossing = "rise" if edge.sign > 0 else "fall"

    def level(share):
        return f"{edge.start_rail + edge.sign * share * edge.swing:.9g}"

    rail = f"{edge.start_rail:.9g}"
    held = [f"v({item})={rail}" for item in network.names if item not in driven]
    initial = "\n+ ".join(" ".join(held[start:start + 8]) for start in range(0, len(held), 8))
    circuit = fill("linear", title=f"{description}, {direction} edge, {network.label}", options=OPTIONS,
                   rail=rail, network=netlist(network), source=source, initial=initial)
    block = fill("linear_point", step=seconds(max_step), stop=seconds(span * (1 + OVERRUN)),
                 max_step=seconds(max_step), node=node, crossing=crossing, delay_level=level(edge.delay_level),
                 first_level=level(edge.lower_level), second_level=level(edge.upper_level))
    return Deck(direction, name, method, where, circuit, block, origin, reference, conventions.slew_derate, numpy)


def netlist(network, rest="rest"):
    """One resistor per conductance and one capacitor per capacitance between nodes, row sums to rest.

    The network's values are written as they are; a row sum within a billionth
    of its diagonal is taken as no element.
    """
    names = network.names
    lines = []
    for label, matrix in (("conductance", network.conductance), ("capacitance", network.capacitance)):
        if not np.allclose(matrix, matrix.T, rtol=0, atol=1e-12 * np.max(np.abs(matrix))):
            raise IrlpiError(f"{network.label}: the {label} matrix is not symmetric")
    for kind, matrix in (("r", network.conductance), ("c", network.capacitance)):
        count = 0
        for row in range(len(names)):
            scale = matrix[row, row]
            if not scale > 0:
                raise IrlpiError(f"{network.label}: node {names[row]} has a diagonal {kind} entry of {scale:.4g}")
            total = float(np.sum(matrix[row]))
            if total < -1e-9 * scale:
                raise IrlpiError(f"{network.label}: node {names[row]} has a negative row sum, so it is not passive")
            elements = [(names[row], rest, total)] if total > 1e-9 * scale else []
            elements += [(names[row], names[column], -matrix[row, column]) for column in range(row + 1, len(names))
                         if matrix[row, column] != 0]
            for first, second, value in elements:
                if not value > 0:
                    raise IrlpiError(f"{network.label}: {first} to {second} has a negative {kind} value")
                count += 1
                element = f"{1 / value:.12g}" if kind == "r" else f"{value:.12g}"
                lines.append(f"{kind}{count} {first} {second} {element}")
    return "\n".join(lines)


def pwl(points, per_line=4):
    text = [f"{time:.15g} {value:.15g}" for time, value in points]
    lines = [" ".join(text[start:start + per_line]) for start in range(0, len(text), per_line)]
    return "pwl(\n+ " + "\n+ ".join(lines) + ")"


# ngspice

NAMES = ("tdelay", "tfirst", "tsecond")


def run_decks(decks, engine, name):
    """Figures in ps of every deck from its ngspice run, in deck order."""
    sweeps = [Sweep(f"{name} {deck.direction} {deck.name} linear playback", deck.circuit,
                    [Point(f"{deck.direction} {deck.name}", deck.block, NAMES)]) for deck in decks]
    engine.run(sweeps)
    return [measured_figures(deck, sweep.results[0]) for deck, sweep in zip(decks, sweeps)]


def measured_figures(deck, values):
    """Delay and transition in ps from a deck's printed crossings (seconds from the deck's origin)."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise SimulationError(f"{deck.direction} {deck.name}: no value for {', '.join(missing)}")
    delay = values["tdelay"] + deck.origin - deck.reference
    between = values["tsecond"] - values["tfirst"]
    if not between > 0:
        raise SimulationError(f"{deck.direction} {deck.name}: the slew thresholds are crossed out of order")
    return {f"{deck.where}_delay_ps": delay / PICOSECOND,
            f"{deck.where}_transition_ps": between / deck.derate / PICOSECOND}
