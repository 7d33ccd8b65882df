from dataclasses import dataclass

from irlpi.char.circuit import START, TRANSIENT_OPTIONS, ramp, ramp_parameters, ramp_source, side_state
from irlpi.char.delay import related_edge
from irlpi.errors import InputError, IrlpiError, SimulationError
from irlpi.spice.deck import alter, farads, fill, seconds
from irlpi.spice.runner import Point, Sweep

CLOCK_SLEW = 20e-12
MAX_CROSSINGS = 6
RAIL_FRACTION = 1e-3
END_FRACTION = 0.02
SETTLE = 200e-12
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
BUS_OPTIONS = TRANSIENT_OPTIONS
VICTIM_FIGURES = ("tclock", "vnear", "vfar", "vnearclock", "vfarclock", "vfarend", "vend")
# crossings that a run whose state was not set may lack; the rail checks come first
CROSSING_FIGURES = ("tnear", "tnearfirst", "tnearsecond", "tfar", "tfarfirst", "tfarsecond", "treceiver",
                    "crossing1", "extreme")


@dataclass(frozen=True)
class Part:
    """A kit cell in the bus deck, with its subcircuit ports and prepared netlist."""
    cell: object
    ports: tuple
    netlist: object


def connect(part, nodes):
    connections = []
    for port in part.ports:
        if port.upper() in SUPPLIES:
            connections.append(SUPPLIES[port.upper()])
        elif port in nodes:
            connections.append(nodes[port])
        else:
            raise InputError(f"{part.cell.name}: port {port} has no node in the bus deck")
    return " ".join(connections)


def victim_arc(cell):
    """The arc from the victim driver's clock to its output."""
    for arc in cell.arcs:
        if arc.related == cell.clock:
            return arc
    raise InputError(f"{cell.name} has no arc from its clock, so it cannot drive the victim")


def bus_circuit(corner, bus, segments, ladder, victim, aggressor, receiver, active=None):
    """The bus deck: the victim driver cell, inverter aggressors, the ladder and inverter receivers.

    Aggressors whose wire is in active (every one when it is None) share the
    AGG ramp; the others sit still at hold_AGG.
    """
    cell = victim.cell
    vdd = corner.vdd
    parameters = {}
    sources = []
    for pin in cell.inputs:
        if pin == cell.clock:
            defaults, source = ramp_source(pin, vdd)
            parameters.update(defaults)
            sources.append(source)
        else:
            parameters[f"level_{pin}"] = 0
            sources.append(f"v{pin} {pin} 0 'level_{pin}*{vdd}'")
    nodes = {pin: pin for pin in cell.inputs} | {cell.outputs[0]: f"n{bus.victim}"}

    aggressors = []
    defaults, source = ramp_source("AGG", vdd)
    parameters.update(defaults)
    if active is not None:
        parameters["hold_AGG"] = 1
    for wire in range(bus.wires):
        if wire == bus.victim:
            continue
        if active is None or wire in active:
            aggressors.append(source.replace("vAGG AGG", f"vagg{wire} a{wire}", 1))
        else:
            aggressors.append(f"vagg{wire} a{wire} 0 '{vdd}*hold_AGG'")
        inputs = {aggressor.cell.inputs[0]: f"a{wire}", aggressor.cell.outputs[0]: f"n{wire}"}
        aggressors.append(f"xagg{wire} {connect(aggressor, inputs)} {aggressor.cell.name}")

    receivers = []
    for wire in range(bus.wires):
        inputs = {receiver.cell.inputs[0]: f"f{wire}", receiver.cell.outputs[0]: f"r{wire}"}
        receivers.append(f"xrcv{wire} {connect(receiver, inputs)} {receiver.cell.name}")
        receivers.append(f"crcv{wire} r{wire} 0 'receiver_load'")

    netlists = []
    for part in (victim, aggressor, receiver):
        if part.netlist not in netlists:
            netlists.append(part.netlist)
    return fill(
        "bus", victim_cell=cell.name, victim=bus.victim, wires=bus.wires, layer=bus.layer,
        length_um=f"{bus.length_um:g}", segments=segments, models=corner.models,
        includes="\n".join(f'.include "{path}"' for path in netlists), temperature=corner.temperature,
        options=BUS_OPTIONS, parameters=" ".join(f"{name}={value}" for name, value in parameters.items()),
        vdd=vdd, sources="\n".join(sources), victim_connections=connect(victim, nodes),
        aggressors="\n".join(aggressors), near=" ".join(f"n{wire}" for wire in range(bus.wires)),
        far=" ".join(f"f{wire}" for wire in range(bus.wires)), receivers="\n".join(receivers),
        initial=f".ic v(xvictim.{cell.storage})='storage*{vdd}'", ladder=ladder)


def settle_estimate(bus, victim_cell, receiver_load):
    """A time constant of the victim net, to size the window and time step."""
    driver_ohm = victim_cell.output_ps_per_ff * 1e-12 / 1e-15 / 2.2
    wire_ohm = bus.resistance_ohm_per_um * bus.length_um
    capacitance = bus.length_um * (bus.ground_ff_per_um + 2 * bus.coupling_ff_per_um) * 1e-15
    return (driver_ohm + wire_ohm) * (capacitance + receiver_load)


@dataclass(frozen=True)
class Switching:
    """Aggressors that switch in a bus run."""
    cell: object
    # edge of the aggressor wires; their inverters' inputs move the other way
    edge: str
    # aggressor inputs' threshold crossing less the victim clock's, in seconds
    skew: float


def crossing_share(header, edge):
    """Share of a ramp at which it crosses the input threshold."""
    if edge == "rise":
        return header.input_threshold_rise / 100
    return 1 - header.input_threshold_fall / 100


def victim_point(corner, bus, victim_cell, edge, receiver_load, max_step=1e-12, lead=0.0, switching=None,
                 ramp_level=1, value=None, still_level=None):
    """One run in which the victim's output makes edge (rise or fall).

    The victim clock starts lead after START. With switching, the aggressor
    inputs ramp so that they cross their threshold skew after the victim clock;
    without, every aggressor input on the AGG ramp sits at ramp_level.
    still_level sets the aggressors off the ramp, in a circuit that has them.
    The quiet state is checked at the earliest edge, and the far end's offset is
    read where the clock ramp starts.
    """
    arc = victim_arc(victim_cell)
    condition = (arc.rise if edge == "rise" else arc.fall)[0]
    header = corner.header
    clock_edge = related_edge(arc, edge)
    clock_ramp = ramp(corner, CLOCK_SLEW, clock_edge)
    clock_start = START + lead
    stop = clock_start + clock_ramp + SETTLE + 8 * settle_estimate(bus, victim_cell, receiver_load)
    earliest = clock_start

    parameters = ramp_parameters(victim_cell.clock, corner, CLOCK_SLEW, clock_edge, clock_start)
    parameters.update(side_state(condition))
    if switching is None:
        parameters.update({"from_AGG": ramp_level, "to_AGG": ramp_level, "start_AGG": seconds(clock_start),
                           "ramp_AGG": seconds(clock_ramp)})
    else:
        input_edge = "fall" if switching.edge == "rise" else "rise"
        aggressor_ramp = ramp(corner, CLOCK_SLEW, input_edge)
        crossing = clock_start + clock_ramp * crossing_share(header, clock_edge) + switching.skew
        aggressor_start = crossing - aggressor_ramp * crossing_share(header, input_edge)
        if aggressor_start < START - 1e-15:
            raise IrlpiError(f"skew {switching.skew * 1e12:g} ps starts the aggressors "
                             f"{(START - aggressor_start) * 1e12:.3g} ps before the run allows; "
                             f"the lead of {lead * 1e12:g} ps is too short")
        settle_aggressor = 8 * settle_estimate(bus, switching.cell, receiver_load)
        stop = max(stop, aggressor_start + aggressor_ramp + SETTLE + settle_aggressor)
        earliest = min(earliest, aggressor_start)
        parameters.update(ramp_parameters("AGG", corner, CLOCK_SLEW, input_edge, aggressor_start))
    if still_level is not None:
        parameters["hold_AGG"] = still_level
    parameters["receiver_load"] = farads(receiver_load)

    block = _point_block(corner, bus, victim_cell.clock, clock_edge, edge, parameters,
                         (earliest, clock_start, stop), max_step)
    extra = {"edge": edge, "before": 0 if edge == "rise" else 1}
    return Point(("quiet", edge) if value is None else value, block, VICTIM_FIGURES, extra,
                 optional=CROSSING_FIGURES + tuple(f"crossing{number}" for number in range(2, MAX_CROSSINGS + 1)))


def _point_block(corner, bus, clock, clock_edge, edge, parameters, times, max_step):
    header = corner.header
    vdd = corner.vdd
    earliest, clock_start, stop = times

    # the receiver inverts, so its output moves against the far end
    receiver_rising = edge == "fall"
    victim_half = header.output_threshold_rise if edge == "rise" else header.output_threshold_fall
    receiver_half = header.output_threshold_rise if receiver_rising else header.output_threshold_fall
    if edge == "rise":
        first, second = header.slew_lower_rise, header.slew_upper_rise
    else:
        first, second = header.slew_upper_fall, header.slew_lower_fall
    clock_level = header.input_threshold_rise if clock_edge == "rise" else header.input_threshold_fall
    crossings = [f"meas tran crossing{number} when v(r{bus.victim})={receiver_half / 100 * vdd:.6g} "
                 f"cross={number}" for number in range(1, MAX_CROSSINGS + 1)]
    return fill(
        "bus_point", alter=alter(parameters), step=seconds(max_step / 2), stop=seconds(stop),
        max_step=seconds(max_step), clock=clock, clock_level=clock_level / 100 * vdd, clock_edge=clock_edge,
        victim=bus.victim, half=f"{victim_half / 100 * vdd:.6g}", receiver_half=f"{receiver_half / 100 * vdd:.6g}",
        first=f"{first / 100 * vdd:.6g}", second=f"{second / 100 * vdd:.6g}", start=seconds(earliest),
        clock_start=seconds(clock_start), start_seconds=f"{earliest:.6g}", end=seconds(stop - max_step),
        crossings="\n".join(crossings), extreme="min" if receiver_rising else "max")


def quiet_point(corner, bus, victim_cell, edge, receiver_load, max_step=1e-12):
    """The victim switching with every aggressor held: its input high, so its wire sits at 0."""
    return victim_point(corner, bus, victim_cell, edge, receiver_load, max_step)


def victim_figures(figures, point, vdd, derate=1.0, label="victim"):
    """Delays, slews, crossing count, glitch and disturbance of one bus run, in seconds and volts.

    The delays run to the last threshold crossing, because coupled noise can
    pull the victim back across it after the first.
    """
    before = point.extra["before"] * vdd
    after = (1 - point.extra["before"]) * vdd
    for name in ("vnear", "vfar"):
        offset = abs(figures[name] - before)
        if offset > RAIL_FRACTION * vdd:
            raise SimulationError(f"{label}: the victim {'near' if name == 'vnear' else 'far'} end is "
                                  f"{offset * 1e3:.3g} mV off its rail before the earliest edge "
                                  f"(limit {RAIL_FRACTION * vdd * 1e3:.3g} mV); the state was not settled")
    if abs(figures["vfarend"] - after) > END_FRACTION * vdd:
        raise SimulationError(f"{label}: the victim far end had not settled at the end of the window")
    receiver_final = before  # the receiver inverts
    if abs(figures["vend"] - receiver_final) > END_FRACTION * vdd:
        raise SimulationError(f"{label}: the receiver output had not settled at the end of the window")
    missing = [name for name in CROSSING_FIGURES if name not in figures]
    if missing:
        raise SimulationError(f"{label}: no value for {', '.join(missing)}")

    crossings = sum(1 for number in range(1, MAX_CROSSINGS + 1) if f"crossing{number}" in figures)
    glitch = None
    if crossings > 1:
        glitch = abs(receiver_final - figures["extreme"])
    return {
        "delay": figures["treceiver"] - figures["tclock"],
        "near_delay": figures["tnear"] - figures["tclock"],
        "near_slew": (figures["tnearsecond"] - figures["tnearfirst"]) / derate,
        "far_delay": figures["tfar"] - figures["tclock"],
        "far_slew": (figures["tfarsecond"] - figures["tfarfirst"]) / derate,
        "crossings": crossings,
        "glitch_peak": glitch,
        "disturbance": figures["vfarclock"] - before,
    }


def bus_sweep(label, circuit_text, points, bus, clock):
    save = (f"v({clock})", f"v(n{bus.victim})", f"v(f{bus.victim})", f"v(r{bus.victim})")
    return Sweep(label, circuit_text, points, save=save)
