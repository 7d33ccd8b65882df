from dataclasses import dataclass, field, replace

from irlpi.char.cells import Start
from irlpi.char.circuit import (
    OPPOSITE, START, circuit, edge_pair_source, ramp, ramp_parameters, ramp_source, require_side_state,
    side_state)
from irlpi.errors import InputError, IrlpiError, SimulationError
from irlpi.liberty.current import (
    CHARGE_TOLERANCE, LEFT_OUT, SWING_FRACTIONS, CurrentTable, CurrentVector, charge_misses, check_vector)
from irlpi.spice.deck import alter, farads, fill, seconds
from irlpi.spice.runner import Point, Sweep

RAIL_FRACTION = 1e-3
END_FRACTION = 0.02
STEPS_PER_EDGE = 10
SETTLE = 100e-12
# a longer step lets the clock edge outrun the solver on large loads (timestep too small)
MAX_STEP = 5e-12
MIN_STEP = 0.1e-12
EDGE_FIGURES = ("tin", "tout", "tlower", "tupper", "vstart", "vend", "supply", "loaded")
SAMPLE_TIMES = tuple(f"wave_t{number:02d}" for number in range(len(SWING_FRACTIONS)))
SAMPLE_CURRENTS = tuple(f"wave_i{number:02d}" for number in range(len(SWING_FRACTIONS)))
# rough edge times in the window after the input ramp; the current samples reach
# 99.5 percent of the swing, which a rising INVx1 output under 368 fF missed in four
WINDOW_EDGES = 8
# rough edge times that the output gets to settle after a preceding edge
PRIOR_EDGES = 8
# seconds by which the input crossings of one slew may differ between loads; the
# clock gates' CLK to GCLK runs, whose edge starts later under a larger load, differed by 5 fs
REFERENCE_SPREAD = 50e-15


@dataclass
class ArcTables:
    arc: object
    slews: tuple
    loads: tuple
    cell_rise: list
    rise_transition: list
    cell_fall: list
    fall_transition: list
    rise_power: list
    fall_power: list
    rise_current: object = None
    fall_current: object = None
    left_out: list = field(default_factory=list)


def related_edge(arc, direction):
    """The input edge that makes the output go in direction."""
    if arc.timing_type == "falling_edge":
        return "fall"
    if arc.timing_type == "rising_edge":
        return "rise"
    if arc.sense == "positive_unate":
        return direction
    if arc.sense == "negative_unate":
        return "fall" if direction == "rise" else "rise"
    raise InputError(f"a {arc.sense} {arc.timing_type} arc is not characterised")


def edge_estimate(cell, load):
    return 5e-12 + cell.output_ps_per_ff * 1e-12 * load * 1e15


def window(cell, slew_ramp, load):
    """Stop time and maximum step for one point, from the cell's rough edge rate."""
    edge = edge_estimate(cell, load)
    max_step = min(max(edge / 20, MIN_STEP), MAX_STEP)
    stop = START + slew_ramp + SETTLE + WINDOW_EDGES * edge
    return stop, max_step


def thresholds(header, direction):
    if direction == "rise":
        return header.output_threshold_rise, header.slew_lower_rise, header.slew_upper_rise
    return header.output_threshold_fall, header.slew_lower_fall, header.slew_upper_fall


def follows_prior_edge(cell, arc):
    """True for an arc measured after an opposite edge of its related pin.

    A combinational arc of a cell with storage, whose related pin does not move
    the storage (CLK to GCLK of a clock gate), is measured as a pin event is:
    after a real edge, so that nodes that float in the side state hold what
    that edge left on them and not the DC operating point's level. From the
    .ic point the ICGx1 GCLK rise energy came out 12 percent above a clocked
    long run.
    """
    return arc.timing_type == "combinational" and bool(cell.storage) and arc.related not in cell.data_pins


def edge_sweeps(corner, cell, ports, netlist, arc, slews, loads, states=None):
    """Every side state of both output edges over the slew and load index.

    Without states the stored level is set by .ic on the storage node and one
    sweep holds every point. states maps each edge_start to the node voltages
    that real clock edges left, and each start gets a sweep of its own. An arc
    that follows a prior edge of its related pin starts from a real edge
    already and takes no states.
    """
    if follows_prior_edge(cell, arc):
        states = None
    source = edge_pair_source if follows_prior_edge(cell, arc) else ramp_source
    purpose = f"{arc.related} to {arc.pin}"
    save = (f"v({arc.related})", f"v({arc.pin})", "i(vdd)", "i(vload)")
    groups = {}
    for direction, conditions in (("rise", arc.rise), ("fall", arc.fall)):
        for number, condition in enumerate(conditions):
            require_side_state(cell, condition, (arc.related,))
            start = edge_start(arc, direction, condition) if states is not None else None
            points = groups.setdefault(start, [])
            for slew in slews:
                for load in loads:
                    points.append(_edge_point(corner, cell, arc, direction, number, condition, slew, load))
    label = f"{cell.name} {arc.related} to {arc.pin}"
    if states is None:
        text = circuit(corner, cell, ports, netlist, purpose, waveforms={arc.related: source})
        return [Sweep(label, text, groups[None], save=save)]
    return [Sweep(f"{label} from {start.label}",
                  circuit(corner, cell, ports, netlist, purpose, waveforms={arc.related: source},
                          state=states[start]), points, save=save)
            for start, points in groups.items()]


def edge_start(arc, direction, condition):
    """The levels and stored level just before the related pin makes the output go in direction."""
    before = 0 if related_edge(arc, direction) == "rise" else 1
    return Start.of(condition.inputs | {arc.related: before}, condition.storage)


def _edge_point(corner, cell, arc, direction, number, condition, slew, load):
    header = corner.header
    vdd = corner.vdd
    edge_in = related_edge(arc, direction)
    input_level = header.input_threshold_rise if edge_in == "rise" else header.input_threshold_fall
    output_level, lower, upper = thresholds(header, direction)
    slew_seconds = slew * header.time_unit
    load_farads = load * header.capacitance_unit
    stop, max_step = window(cell, ramp(corner, slew_seconds, edge_in), load_farads)
    start = START
    parameters = {}
    if follows_prior_edge(cell, arc):
        prior_ramp = ramp(corner, slew_seconds, OPPOSITE[edge_in])
        start = START + prior_ramp + SETTLE + PRIOR_EDGES * edge_estimate(cell, load_farads)
        parameters = {f"prior_{arc.related}": seconds(START), f"prior_ramp_{arc.related}": seconds(prior_ramp)}
        stop += start - START
    parameters.update(ramp_parameters(arc.related, corner, slew_seconds, edge_in, start))
    parameters["load"] = farads(load_farads)
    parameters.update(side_state(condition))
    block = fill(
        "edge", alter=alter(parameters), step=seconds(max_step / 2), stop=seconds(stop),
        max_step=seconds(max_step), end=seconds(stop - max_step), related=arc.related,
        pin=arc.pin, input_level=input_level / 100 * vdd, input_edge=edge_in,
        output_level=output_level / 100 * vdd, output_edge=direction,
        lower_level=lower / 100 * vdd, upper_level=upper / 100 * vdd, start=seconds(start),
        samples=sample_measures(arc.pin, vdd, direction))
    return Point((direction, number, slew, load), block, EDGE_FIGURES + SAMPLE_TIMES + SAMPLE_CURRENTS,
                 {"step": max_step, "duration": stop - max_step - start, "start": start})


def sample_measures(pin, vdd, direction):
    """Time and load current where the output passes each fraction of its swing.

    Below half the swing the last passage before the output reaches 90 percent
    of its swing is taken and above it the first one after it has passed 10
    percent, so that a bump of the output before its edge is not sampled. A
    bound at the 50 percent crossing itself lost the 45 percent sample when
    both fell in one time step (DFFHQNx1 fall at 11.52 fF).
    """
    early, late = ("tlower", "tupper") if direction == "rise" else ("tupper", "tlower")
    lines = []
    for number, fraction in enumerate(SWING_FRACTIONS):
        level = fraction if direction == "rise" else 1.0 - fraction
        window = f"cross=last to=$&{late}" if fraction < 0.5 else f"cross=1 td=$&{early}"
        condition = f"v({pin})={level * vdd:.6g} {window}"
        lines.append(f"meas tran {SAMPLE_TIMES[number]} when {condition}")
        lines.append(f"meas tran {SAMPLE_CURRENTS[number]} find i(vload) when {condition}")
    return "\n".join(lines)


def check_rails(figures, direction, vdd, label):
    """The output must start at its rail and end at the other one."""
    start_rail, end_rail = (0.0, vdd) if direction == "rise" else (vdd, 0.0)
    offset = abs(figures["vstart"] - start_rail)
    if offset > RAIL_FRACTION * vdd:
        raise SimulationError(
            f"{label}: output is {offset * 1e3:.3g} mV off its rail at the measured edge "
            f"(limit {RAIL_FRACTION * vdd * 1e3:.3g} mV); the state was not settled")
    offset = abs(figures["vend"] - end_rail)
    if offset > END_FRACTION * vdd:
        raise SimulationError(
            f"{label}: output is {offset * 1e3:.3g} mV off the {direction} rail at the end of the window; "
            f"wrong stored value or a window too short")


def edge_figures(figures, direction, header, step, label):
    """Delay and transition of one point, in library time units."""
    check_rails(figures, direction, header.voltage, label)
    delay = figures["tout"] - figures["tin"]
    if direction == "rise":
        between = figures["tupper"] - figures["tlower"]
    else:
        between = figures["tlower"] - figures["tupper"]
    if between <= 0:
        raise SimulationError(f"{label}: output thresholds crossed out of order")
    if between < STEPS_PER_EDGE * step:
        raise SimulationError(
            f"{label}: a {between * 1e12:.3g} ps edge is too short for a {step * 1e12:.3g} ps maximum step; "
            f"lower output_ps_per_ff in the cell table")
    transition = between / header.slew_derate
    return delay / header.time_unit, transition / header.time_unit


def internal_energy(figures, vdd, duration, charges_load, leakage):
    """Energy from the supply less the state's DC leakage (watts) over the window, and less what the
    load took when the output charged it.

    ngspice counts a source's current from its + node through the source, so a
    supply that delivers charge integrates to a negative value.
    """
    supplied = -figures["supply"] * vdd
    load = figures["loaded"] * vdd if charges_load else 0.0
    return supplied - leakage * duration - load


def energy_unit(header):
    return header.capacitance_unit * header.voltage_unit ** 2


def edge_results(sweeps, header):
    """(point, figures, delay, transition) of every point of an arc's sweeps, in library time units."""
    for sweep in sweeps:
        for index, point in enumerate(sweep.points):
            direction, number, slew, load = point.value
            label = (f"{sweep.label} {direction} in side state {number} at "
                     f"{slew * header.time_unit * 1e12:g} ps and {load:g} fF")
            if index not in sweep.results:
                raise SimulationError(f"{label}: no result")
            figures = sweep.results[index]
            delay, transition = edge_figures(figures, direction, header, point.extra["step"], label)
            yield point, figures, delay, transition


def arc_tables(sweeps, arc, slews, loads, header, leakage):
    """Tables of the arc, each point the slowest (and most energetic) of its side states.

    leakage(levels, storage) gives the DC leakage in watts of the state before the edge.
    """
    values = {}
    vectors = {}
    for point, figures, delay, transition in edge_results(sweeps, header):
        direction, number, slew, load = point.value
        condition = (arc.rise if direction == "rise" else arc.fall)[number]
        before = 0 if related_edge(arc, direction) == "rise" else 1
        static = leakage(condition.inputs | {arc.related: before}, condition.storage)
        energy = internal_energy(figures, header.voltage, point.extra["duration"], direction == "rise", static)
        for kind, value in (("delay", delay), ("transition", transition),
                            ("energy", energy / energy_unit(header))):
            values.setdefault((direction, kind, slew, load), []).append((number, value))
        vectors[(direction, number, slew, load)] = current_vector(point, figures, header)

    def grid(direction, kind):
        return [[worst(values[(direction, kind, slew, load)])[1] for load in loads] for slew in slews]

    def currents(direction):
        # the vector of the side state whose delay was written
        chosen = {(slew, load): vectors[(direction, worst(values[(direction, "delay", slew, load)])[0], slew, load)]
                  for slew in slews for load in loads}
        return CurrentTable(direction, tuple(slews), tuple(loads), same_reference(chosen, header))

    tables = ArcTables(arc, tuple(slews), tuple(loads), grid("rise", "delay"), grid("rise", "transition"),
                       grid("fall", "delay"), grid("fall", "transition"), grid("rise", "energy"),
                       grid("fall", "energy"), currents("rise"), currents("fall"))
    return leave_out_misses(tables, header)


def leave_out_misses(tables, header):
    """Drop an edge's current vectors when one of them misses its charge, and say so in left_out."""
    for direction in ("rise", "fall"):
        table = getattr(tables, f"{direction}_current")
        misses = charge_misses(table, header)
        if not misses:
            continue
        slew, load, share = max(misses, key=lambda miss: abs(miss[2] - 1.0))
        note = LEFT_OUT.format(direction=direction, related=tables.arc.related, pin=tables.arc.pin)
        tables.left_out.append(
            f"{note}{len(misses)} of {len(table.vectors)} vectors miss the load's charge by more than "
            f"{CHARGE_TOLERANCE:.0%}, worst {share - 1.0:+.1%} at {slew:g} ps and {load:g} fF")
        setattr(tables, f"{direction}_current", None)
    return tables


def current_vector(point, figures, header):
    """The sampled load current of one point, with times from the start of its input ramp."""
    direction, number, slew, load = point.value
    start = point.extra["start"]
    times = tuple((figures[name] - start) / header.time_unit for name in SAMPLE_TIMES)
    currents = tuple(figures[name] / header.current_unit for name in SAMPLE_CURRENTS)
    vector = CurrentVector(slew, load, (figures["tin"] - start) / header.time_unit, times, currents)
    label = f"{direction} output current in side state {number} at {slew:g} and {load:g}"
    try:
        check_vector(vector, direction, label)
    except IrlpiError as error:
        raise SimulationError(str(error)) from None
    return vector


def same_reference(vectors, header):
    """Give every vector of a slew the reference time of its first load, which the input ramp fixes.

    A load changes only where the solver steps and where a prior edge ends, so
    the reference times of one slew may differ by a few femtoseconds; a larger
    difference is an error.
    """
    first = {}
    fixed = {}
    for (slew, load), vector in vectors.items():
        reference = first.setdefault(slew, vector.reference_time)
        if abs(vector.reference_time - reference) * header.time_unit > REFERENCE_SPREAD:
            raise SimulationError(f"input threshold crossings at slew {slew:g} differ by "
                                  f"{abs(vector.reference_time - reference):g} between loads")
        fixed[(slew, load)] = replace(vector, reference_time=reference)
    return fixed


def worst(values):
    """The largest value over the side states, with the state that gave it."""
    if not values:
        raise SimulationError("no side state was measured")
    best = None
    for state, value in values:
        if best is None or value > best[1]:
            best = (state, value)
    return best
