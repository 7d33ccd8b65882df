from dataclasses import dataclass

from irlpi.bus.deck import CLOCK_SLEW, connect
from irlpi.char.circuit import OPPOSITE, START, TRANSIENT_OPTIONS, ramp, ramp_parameters, ramp_source
from irlpi.char.delay import check_rails, thresholds
from irlpi.errors import InputError, SimulationError
from irlpi.spice.deck import alter, fill, seconds
from irlpi.spice.runner import Point, Sweep

PAIR_SETTLE = 100e-12
PAIR_MAX_STEP = 0.1e-12
PAIR_FIGURES = ("tin", "tout", "vstart", "vend")
INPUT = "a"
OUTPUT = "y"
# the load inverter's output is left open; 0.6 fF on it moved either delay by under 0.1 ps
LOAD_OUTPUT = "z"


@dataclass(frozen=True)
class AggressorStep:
    """The skew step and the inverter delays it comes from, in seconds.

    rise_delay and fall_delay are named by the edge of the driving inverter's output.
    """
    cell: str
    corner: str
    slew: float
    rise_delay: float
    fall_delay: float
    step: float


def _inverter(part):
    cell = part.cell
    arcs = cell.arcs
    if (len(cell.inputs) != 1 or len(cell.outputs) != 1 or len(arcs) != 1
            or arcs[0].sense != "negative_unate" or cell.storage):
        raise InputError(f"{cell.name} is not an inverter, so it cannot set the aggressor step")
    return cell.inputs[0], cell.outputs[0]


def step_sweep(corner, inverter):
    """The inverter driving one input of its own kind, its input ramped at CLOCK_SLEW, for each output edge."""
    pin, output = _inverter(inverter)
    header = corner.header
    vdd = corner.vdd
    defaults, source = ramp_source(INPUT, vdd)
    text = fill(
        "inverter_pair", cell=inverter.cell.name, corner=corner.name, models=corner.models,
        netlist=inverter.netlist, temperature=corner.temperature, options=TRANSIENT_OPTIONS,
        parameters=" ".join(f"{name}={value}" for name, value in defaults.items()), vdd=vdd, source=source,
        input=INPUT, output=OUTPUT, load_output=LOAD_OUTPUT,
        driver_connections=connect(inverter, {pin: INPUT, output: OUTPUT}),
        load_connections=connect(inverter, {pin: OUTPUT, output: LOAD_OUTPUT}))

    points = []
    for edge in ("rise", "fall"):
        input_edge = OPPOSITE[edge]
        input_level = header.input_threshold_rise if input_edge == "rise" else header.input_threshold_fall
        output_level = thresholds(header, edge)[0]
        stop = START + ramp(corner, CLOCK_SLEW, input_edge) + PAIR_SETTLE
        measures = "\n".join((
            f"meas tran tin when v({INPUT})={input_level / 100 * vdd:.6g} {input_edge}=1",
            f"meas tran tout when v({OUTPUT})={output_level / 100 * vdd:.6g} {edge}=1",
            f"meas tran vstart find v({OUTPUT}) at={seconds(START)}",
            f"meas tran vend find v({OUTPUT}) at={seconds(stop - PAIR_MAX_STEP)}"))
        block = fill(
            "sequence", alter=alter(ramp_parameters(INPUT, corner, CLOCK_SLEW, input_edge, START)),
            step=seconds(PAIR_MAX_STEP / 2), stop=seconds(stop), max_step=seconds(PAIR_MAX_STEP),
            measures=measures)
        points.append(Point((edge,), block, PAIR_FIGURES, {"edge": edge, "cell": inverter.cell.name}))
    return Sweep(f"{inverter.cell.name} aggressor step", text, points, save=(f"v({INPUT})", f"v({OUTPUT})"))


def step_from_figures(sweep, corner):
    """The step from a sweep that was run; every point needs all its figures and a positive delay."""
    delays = {}
    for index, point in enumerate(sweep.points):
        edge = point.extra["edge"]
        label = f"{sweep.label}, output {edge}"
        figures = sweep.results.get(index)
        if figures is None:
            raise SimulationError(f"{label}: no result")
        missing = [name for name in point.names if name not in figures]
        if missing:
            raise SimulationError(f"{label}: no value for {', '.join(missing)}")
        check_rails(figures, edge, corner.vdd, label)
        delay = figures["tout"] - figures["tin"]
        if not delay > 0:
            raise SimulationError(f"{label}: the output crossed {delay * 1e12:.3g} ps after the input")
        delays[edge] = delay

    # the reference paper's phase interpolator resolves half an inverter delay
    mean = (delays["rise"] + delays["fall"]) / 2
    return AggressorStep(sweep.points[0].extra["cell"], corner.name, CLOCK_SLEW, delays["rise"],
                         delays["fall"], mean / 2)


def aggressor_step(corner, engine, inverter):
    sweep = step_sweep(corner, inverter)
    engine.run([sweep])
    return step_from_figures(sweep, corner)
