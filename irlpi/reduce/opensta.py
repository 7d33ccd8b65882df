import math
import re
import shutil
import subprocess
from pathlib import Path

from irlpi.bus.deck import CLOCK_SLEW, victim_arc
from irlpi.char.cells import load_cells, select
from irlpi.char.circuit import Corner, ramp
from irlpi.errors import InputError, IrlpiError
from irlpi.kit.liberty_header import read_header
from irlpi.project import default_input
from irlpi.reduce.spef import DESIGN, DRIVER, LOAD_PORT, NET, RECEIVER, bus_netlist, net_pins, victim_spef

# the calculators of irlpi check currents, which the bus net figures must also give
CALCULATORS = ("dmp_ceff_elmore", "ccs_ceff")
NET_CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "ccs_ceff")
FIGURES = ("driver_delay", "driver_slew", "far_delay", "far_slew")
SCRIPT = "sta/bus_net.tcl"
TIMEOUT_S = 120
PERIOD_S = 10e-9
EDGES = ("rise", "fall")
MARKER = re.compile(r"^irlpi report (\S+) (rise|fall)$")
FAILED = re.compile(r"^irlpi failed (\S+) (rise|fall): (.*)$")
PATH_LINE = re.compile(r"^\s*((?:-?\d+\.\d+\s+){3,4})([\^v])\s+(\S+)\s+\(\S+\)\s*$")
WIRE_CAPACITANCE = re.compile(r"^\s*Wire capacitance:\s*(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")
MARKS = {"rise": "^", "fall": "v"}


def clock_transition(kit_header, library_header, edge):
    """The bus deck's clock edge as a slew of the library: its own thresholds, derate and time unit."""
    full_ramp = ramp(Corner("kit", None, kit_header), CLOCK_SLEW, edge)
    if edge == "rise":
        lower, upper = library_header.slew_lower_rise, library_header.slew_upper_rise
    else:
        lower, upper = library_header.slew_lower_fall, library_header.slew_upper_fall
    return full_ramp * (upper - lower) / 100 / library_header.slew_derate / library_header.time_unit


def library_files(folder, names):
    """The Liberty file of each cell in folder, with their common header; a missing file fails."""
    folder = Path(folder)
    paths = [folder / f"{name}.lib" for name in names]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise InputError(f"library folder has no {', '.join(missing)}", folder)
    headers = [read_header(path) for path in paths]
    for path, header in zip(paths[1:], headers[1:]):
        if (header.time_unit, header.capacitance_unit) != (headers[0].time_unit, headers[0].capacitance_unit):
            raise InputError(f"time or capacitance unit differs from that of {paths[0].name}", path)
    return paths, headers[0]


def side_cases(cell, pins):
    """Side inputs at the level that both quiet runs of the bus deck give them."""
    arc = victim_arc(cell)
    rise, fall = arc.rise[0].inputs, arc.fall[0].inputs
    return {pin: rise[pin] for pin in pins.side if pin in rise and rise[pin] == fall.get(pin)}


def write_inputs(record, library_folder, folder, kit_header, source="bus record", calculators=NET_CALCULATORS):
    """Netlist, SPEF and Tcl settings of the bus net in folder; gives the settings path and the SPEF total."""
    cells = load_cells()
    pins = net_pins(record, cells)
    victim = select(cells, [record["victim_driver"]])[0]
    libraries, header = library_files(library_folder, [record["victim_driver"], record["receiver"]])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spef = victim_spef(record, pins, source=source)
    (folder / "bus.v").write_text(bus_netlist(record, pins))
    (folder / "bus.spef").write_text(spef)
    total_ff = float(next(line for line in spef.splitlines() if line.startswith("*D_NET")).split()[2])

    cases = side_cases(victim, pins)
    settings = {
        "libraries": " ".join(f"{{{path.resolve()}}}" for path in libraries),
        "netlist": "bus.v",
        "parasitics": "bus.spef",
        "design": DESIGN,
        "net": NET,
        "period": f"{PERIOD_S / header.time_unit:.6g}",
        "clock_port": pins.clock,
        "clock_rise": f"{clock_transition(kit_header, header, 'rise'):.6g}",
        "clock_fall": f"{clock_transition(kit_header, header, 'fall'):.6g}",
        "cases": " ".join(f"{pin} {level}" for pin, level in cases.items()),
        "load_port": LOAD_PORT,
        "load": f"{record['receiver_load_f'] / header.capacitance_unit:.6g}",
        "driver_pin": f"{DRIVER}/{pins.driver_output}",
        "far_pin": f"{RECEIVER}/{pins.receiver_input}",
        "calculators": " ".join(calculators),
    }
    lines = [f"set {name} {{{value}}}" for name, value in settings.items()]
    lines.append(f"source {{{default_input(SCRIPT, 'the OpenSTA script')}}}")
    path = folder / "settings.tcl"
    path.write_text("\n".join(lines) + "\n")
    return path, total_ff, header, pins


def run_opensta(record, library_folder, folder, kit_header, program="sta", timeout_s=TIMEOUT_S,
                source="bus record", calculators=NET_CALCULATORS, required=CALCULATORS):
    """Driver-pin and far-end delay and slew of the victim under each calculator, in seconds.

    A figure that a calculator did not give is None with the reason beside it. For the
    calculators in required it is an error instead.
    """
    settings, total_ff, header, pins = write_inputs(record, library_folder, folder, kit_header, source, calculators)
    text, log = run_sta(settings, program, timeout_s)
    figures = net_figures(text, log, total_ff, header, pins, calculators)
    for calculator in required:
        for edge in EDGES:
            reason = figures["calculators"][calculator][edge]["reason"]
            if reason:
                raise IrlpiError(f"OpenSTA {calculator} {edge}: {reason} (log {log})")
    return {"library_folder": str(library_folder), "log": str(log)} | figures


def run_sta(settings, program="sta", timeout_s=TIMEOUT_S):
    """OpenSTA on a settings file in its own folder; the output, kept in sta.log beside it, and the log path."""
    settings = Path(settings)
    if shutil.which(program) is None:
        raise IrlpiError(f"{program} is not on PATH; OpenSTA is needed for the bus net figures")
    try:
        done = subprocess.run([program, "-no_init", "-no_splash", "-exit", settings.name], cwd=settings.parent,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace",
                              timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise IrlpiError(f"{program} did not finish within {timeout_s:g} s on {settings}") from None
    text = done.stdout + done.stderr
    log = settings.with_name("sta.log")
    log.write_text(text)
    if done.returncode != 0:
        how = f"was ended by signal {-done.returncode}" if done.returncode < 0 else f"exited {done.returncode}"
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise IrlpiError(f"{program} {how} on {settings} (log {log}): {tail}")
    return text, log


def net_figures(text, log, total_ff, header, pins, calculators=NET_CALCULATORS):
    """The net's annotated wire capacitance and each calculator's figures, from the output of run_sta."""
    complaints = [line.strip() for line in text.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]
    if complaints:
        raise IrlpiError(f"OpenSTA complained (log {log}): {complaints[0]}")
    wire_ff = _wire_capacitance(text, log) * header.capacitance_unit * 1e15
    if not math.isclose(wire_ff, total_ff, rel_tol=1e-5):
        raise IrlpiError(f"OpenSTA gives the net {wire_ff:.6g} fF of wire against {total_ff:.6g} fF in the "
                         f"SPEF, so the parasitics were not annotated (log {log})")

    pin_names = (f"{DRIVER}/{pins.clock}", f"{DRIVER}/{pins.driver_output}", f"{RECEIVER}/{pins.receiver_input}")
    figures = {calculator: {} for calculator in calculators}
    for (calculator, edge), lines in _reports(text, log, calculators).items():
        figures[calculator][edge] = _path_figures(lines, pin_names, edge, header.time_unit)
    return {"wire_f": wire_ff * 1e-15, "calculators": figures}


def _wire_capacitance(text, log):
    section = text.split("irlpi net", 1)[-1]
    for line in section.splitlines():
        match = WIRE_CAPACITANCE.match(line)
        if match:
            return float(match.group(1))
    raise IrlpiError(f"no wire capacitance in the net report of {log}")


def _reports(text, log, calculators):
    if "irlpi done" not in text:
        raise IrlpiError(f"the OpenSTA run stopped before its last report (log {log})")
    reports = {}
    current = None
    for line in text.splitlines():
        marker = MARKER.match(line.strip())
        if marker:
            current = marker.groups()
            reports[current] = []
        elif current is not None:
            reports[current].append(line)
    wanted = [(calculator, edge) for calculator in calculators for edge in EDGES]
    missing = [f"{calculator} {edge}" for calculator, edge in wanted if (calculator, edge) not in reports]
    if missing:
        raise IrlpiError(f"no path report for {', '.join(missing)} (log {log})")
    return reports


def _path_figures(lines, pin_names, edge, time_unit):
    """Arrival less the clock pin's, and slew, at the driver pin and the far end, or None and the reason."""
    figures = dict.fromkeys(FIGURES) | {"reason": ""}
    failed = [FAILED.match(line.strip()) for line in lines]
    failed = [match.group(3) for match in failed if match]
    if failed:
        return figures | {"reason": f"OpenSTA failed: {failed[0]}"}
    found = {}
    for line in lines:
        match = PATH_LINE.match(line)
        if match and match.group(3) in pin_names and match.group(3) not in found:
            numbers = [float(word) for word in match.group(1).split()]
            found[match.group(3)] = (match.group(2), *numbers[-3:])
    missing = [name for name in pin_names if name not in found]
    if missing:
        return figures | {"reason": f"the path report has no line for {', '.join(missing)}"}
    clock, driver, far = (found[name] for name in pin_names)
    for name, (mark, *_) in zip(pin_names[1:], (driver, far)):
        if mark != MARKS[edge]:
            return figures | {"reason": f"{name} moves {mark}, not {MARKS[edge]}"}

    figures |= {"driver_delay": (driver[3] - clock[3]) * time_unit, "driver_slew": driver[1] * time_unit}
    # a calculator that finds no model of its own for the load passes the driver pin's arrival and slew on
    if far[2] <= 0:
        return figures | {"reason": f"no wire delay ({far[2]:g} to {pin_names[2]})"}
    return figures | {"far_delay": (far[3] - clock[3]) * time_unit, "far_slew": far[1] * time_unit}
