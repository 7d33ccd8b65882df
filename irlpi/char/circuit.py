from dataclasses import dataclass
from pathlib import Path

from irlpi.errors import InputError
from irlpi.spice.deck import fill, seconds

START = 20e-12
OPPOSITE = {"rise": "fall", "fall": "rise"}
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


@dataclass(frozen=True)
class Corner:
    name: str
    models: Path
    header: object

    @property
    def vdd(self):
        return self.header.voltage

    @property
    def temperature(self):
        return self.header.temperature


def ramp(corner, slew, edge):
    header = corner.header
    if edge == "rise":
        lower, upper = header.slew_lower_rise, header.slew_upper_rise
    else:
        lower, upper = header.slew_lower_fall, header.slew_upper_fall
    # table slews are threshold-to-threshold times divided by the derate
    return slew * header.slew_derate * 100.0 / (upper - lower)


# corners placed along every ramp; with one step across a fast input ramp the
# solver stopped on a timestep too small (DHLx2, 10 ps slew, 368 fF)
RAMP_POINTS = 8


def _shares():
    return [f"{step / RAMP_POINTS:g}" for step in range(1, RAMP_POINTS + 1)]


def ramp_source(pin, vdd):
    """One edge: the pin sits at from_PIN until start_PIN and ramps to to_PIN."""
    parameters = {f"from_{pin}": 0, f"to_{pin}": 1, f"start_{pin}": "20p", f"ramp_{pin}": "1p"}
    corners = [f"'start_{pin}+ramp_{pin}*{share}' '{vdd}*(from_{pin}+(to_{pin}-from_{pin})*{share})'"
               for share in _shares()]
    source = f"v{pin} {pin} 0 pwl(0 '{vdd}*from_{pin}' 'start_{pin}' '{vdd}*from_{pin}' {' '.join(corners)})"
    return parameters, source


def edge_pair_source(pin, vdd):
    """Two edges: the pin sits at to_PIN, moves to from_PIN at prior_PIN and back to to_PIN at start_PIN."""
    parameters = {f"from_{pin}": 0, f"to_{pin}": 1, f"prior_{pin}": "20p", f"prior_ramp_{pin}": "1p",
                  f"start_{pin}": "40p", f"ramp_{pin}": "1p"}
    back = [f"'prior_{pin}+prior_ramp_{pin}*{share}' '{vdd}*(to_{pin}+(from_{pin}-to_{pin})*{share})'"
            for share in _shares()]
    forth = [f"'start_{pin}+ramp_{pin}*{share}' '{vdd}*(from_{pin}+(to_{pin}-from_{pin})*{share})'"
             for share in _shares()]
    source = (f"v{pin} {pin} 0 pwl(0 '{vdd}*to_{pin}' 'prior_{pin}' '{vdd}*to_{pin}' {' '.join(back)} "
              f"'start_{pin}' '{vdd}*from_{pin}' {' '.join(forth)})")
    return parameters, source


def pulse_source(pin, vdd):
    """A pulse away from the base level: up from a to b at the peak share, held to c, back at d."""
    parameters = {f"base_{pin}": 0, f"peak_{pin}": 1, f"a_{pin}": "20p", f"b_{pin}": "30p",
                  f"c_{pin}": "40p", f"d_{pin}": "50p"}
    swing = f"(1-2*base_{pin})*peak_{pin}"
    up = [f"'a_{pin}+(b_{pin}-a_{pin})*{share}' '{vdd}*(base_{pin}+{swing}*{share})'" for share in _shares()]
    down = [f"'c_{pin}+(d_{pin}-c_{pin})*{share}' '{vdd}*(base_{pin}+{swing}*(1-{share}))'"
            for share in _shares()]
    source = (f"v{pin} {pin} 0 pwl(0 '{vdd}*base_{pin}' 'a_{pin}' '{vdd}*base_{pin}' "
              f"{' '.join(up)} {' '.join(down)})")
    return parameters, source


def bias_source(pin, vdd):
    return {"bias": 0}, f"v{pin} {pin} 0 dc 'bias' ac 1"


# transients converge on 100 pA: at the default 1 pA the clock gates took four
# times the Newton iterations, and no current that a transient measures is that
# small. A gmin of 1e-11 S gives the floating stack nodes of a clock gate enough
# of a path; at 1e-12 a quiet stretch of an ICGx1 transient stopped on a
# timestep too small. A 1e15 ohm rshunt did the same but left DFFHQNx3's output
# 1 mV off its rail just after the .ic was released.
TRANSIENT_OPTIONS = "abstol=1e-10 gmin=1e-11"


def circuit(corner, cell, ports, netlist, purpose, waveforms=None, options=TRANSIENT_OPTIONS, state=None,
            guess=False, solver="klu"):
    """The cell with a supply, a source on every input and a load on its output.

    waveforms maps a driven pin to ramp_source, pulse_source or bias_source; the
    other inputs sit at level_PIN. The load hangs behind a 0 V source (vload) so
    that the charge it takes can be told apart from the cell's own. A state
    (node to volts, from a clocked run) sets every node it names by .ic in place
    of the storage node alone, or with guess by .nodeset, as the start of a DC
    operating point that holds nothing.
    """
    waveforms = waveforms or {}
    if len(cell.outputs) != 1:
        raise InputError(f"{cell.name}: one output is supported, the table names {cell.outputs}")
    output = cell.outputs[0]
    connections = []
    for port in ports:
        if port.upper() in SUPPLIES:
            connections.append(SUPPLIES[port.upper()])
        elif port in cell.pins:
            connections.append(port)
        else:
            raise InputError(f"{cell.name}: netlist port {port} is not in the cell table")
    missing = [pin for pin in cell.pins if pin not in ports]
    if missing:
        raise InputError(f"{cell.name}: the netlist has no port {', '.join(missing)}")

    vdd = corner.vdd
    parameters = {}
    sources = []
    for pin in cell.inputs:
        if pin in waveforms:
            defaults, source = waveforms[pin](pin, vdd)
            parameters.update(defaults)
            sources.append(source)
        else:
            parameters[f"level_{pin}"] = 0
            sources.append(f"v{pin} {pin} 0 'level_{pin}*{vdd}'")
    initial = ""
    if state is not None:
        card = ".nodeset" if guess else ".ic"
        initial = "\n".join(f"{card} v({node})={volts:.6g}" for node, volts in sorted(state.items()))
    elif cell.storage:
        initial = f".ic v(xdut.{cell.storage})='storage*{vdd}'"
    return fill(
        "cell", purpose=purpose, cell=cell.name, corner=corner.name, models=corner.models,
        netlist=netlist, temperature=corner.temperature,
        parameters=" ".join(f"{name}={value}" for name, value in parameters.items()),
        vdd=vdd, sources="\n".join(sources), connections=" ".join(connections), output=output,
        initial=initial, options=options, solver=solver)


def side_state(condition):
    parameters = {f"level_{pin}": level for pin, level in condition.inputs.items()}
    if condition.storage in (0, 1):
        parameters["storage"] = condition.storage
    return parameters


def ramp_parameters(pin, corner, slew, edge, start):
    return {f"from_{pin}": 0 if edge == "rise" else 1, f"to_{pin}": 1 if edge == "rise" else 0,
            f"start_{pin}": seconds(start), f"ramp_{pin}": seconds(ramp(corner, slew, edge))}


def require_side_state(cell, condition, driven):
    missing = [pin for pin in cell.inputs if pin not in driven and pin not in condition.inputs]
    if missing:
        raise InputError(f"{cell.name}: side state leaves {', '.join(missing)} unset")
