import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from irlpi.char.cells import load_cells
from irlpi.check import write_csv
from irlpi.check.constraints import read_bound
from irlpi.errors import IrlpiError
from irlpi.kit.liberty_header import read_header
from irlpi.liberty.current import CHARGE_TOLERANCE, SIGN, banner_notes, charge_share, left_out_note
from irlpi.liberty.reader import read_library
from irlpi.reduce.opensta import CALCULATORS

# the load is split in two halves joined by this resistance, because ccs_ceff
# falls back to the table calculation without a pi model of positive resistance
SPLIT_OHMS = 1.0
# a ccs_ceff figure this close to the dmp_ceff_elmore one means the vectors were not used
SAME_PS = 1e-4
PERIOD_PS = 10000.0
# the data of a transparent latch arrives this long after its enable opens
LATCH_DATA_PS = 100.0
STA_SECONDS = 120
PATH_LINE = re.compile(r"^\s*((?:-?\d+\.\d+\s+)+)([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
PIN_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
MARK = "irlpi-path"
EDGE_MARK = {"rise": "^", "fall": "v"}


@dataclass
class Row:
    cell: str
    pin: str
    related: str
    timing_type: str
    edge: str
    part: str
    slew: float | None
    load: float | None
    value: float | None
    reference: float | None
    dmp_ceff: float | None
    unit: str
    error: float | None
    bound: float | None
    passed: bool
    reason: str


@dataclass
class ArcCheck:
    """One timing arc of a library with its delay and current tables by edge."""
    cell: str
    pin: str
    related: str
    timing_type: str
    sense: str
    edges: tuple
    inputs: tuple
    delays: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    clock: str | None = None
    ties: tuple = ()
    point: tuple = ()
    # ps per time unit and fF per capacitance unit of the library
    units: tuple = (1.0, 1.0)

    def row(self, edge, part, **values):
        base = dict(slew=None, load=None, value=None, reference=None, dmp_ceff=None, unit="", error=None,
                    bound=None, passed=False, reason="")
        base.update(values)
        return Row(self.cell, self.pin, self.related, self.timing_type, edge, part, **base)


def judge_charge(vector, edge, header):
    """Charge of one vector in fC against the load times the supply, signed for the edge."""
    share = charge_share(vector, edge, header)
    reference = SIGN[edge] * vector.load * header.capacitance_unit * header.voltage * header.voltage_unit / 1e-15
    value = share * reference
    passed = abs(share - 1.0) <= CHARGE_TOLERANCE
    return value, reference, value - reference, CHARGE_TOLERANCE * abs(reference), passed


def judge_delay(bound, ccs, dmp, table):
    """The ccs_ceff delay against the table's, and whether ccs_ceff gave a figure of its own."""
    error = ccs - table
    limit = bound.limit(table, "ps")
    if abs(ccs - dmp) < SAME_PS:
        return error, limit, False, "ccs_ceff gave the dmp_ceff_elmore figure, so the vectors were not used"
    if abs(error) > limit:
        return error, limit, False, "ccs_ceff delay misses the table"
    return error, limit, True, ""


def grid_point(table):
    """The middle interior slew, and the middle interior load of at least twice the smallest.

    Each half of the split load must lie on the vector load axis, which is why
    the load is at least twice the smallest. Of two middles the lower is taken.
    """
    slews = table.index_1[1:-1]
    loads = [load for load in table.index_2[1:-1] if load >= 2 * table.index_2[0]]
    if not slews or not loads:
        raise IrlpiError(f"no interior slew or no interior load of at least {2 * table.index_2[0]:g}")
    return slews[(len(slews) - 1) // 2], loads[(len(loads) - 1) // 2]


def library_arcs(library):
    """Every timing group with cell_rise or cell_fall, one arc for each related pin."""
    arcs = []
    for cell in library.root.groups:
        if cell.name != "cell" or len(cell.arguments) != 1:
            continue
        inputs = tuple(input_pins(library, cell.arguments[0]))
        for pin in cell.groups:
            if pin.name != "pin":
                continue
            for timing in pin.groups:
                tables = {group.name for group in timing.groups}
                edges = tuple(edge for edge in ("rise", "fall") if f"cell_{edge}" in tables)
                if timing.name != "timing" or not edges:
                    continue
                for name in _value(timing, "related_pin").split():
                    for output in pin.arguments:
                        arcs.append(ArcCheck(cell.arguments[0], output, name,
                                             _value(timing, "timing_type") or "combinational",
                                             _value(timing, "timing_sense"), edges, inputs))
    return arcs


def read_tables(library, arc, notes=()):
    """Delay and current tables of both edges; a refused table gives a failed row in place.

    A current group that is missing passes only where a banner note of the
    characterisation says that it was left out, and the row carries that note.
    """
    rows = []
    for edge in arc.edges:
        try:
            arc.delays[edge] = library.timing_table(arc.cell, arc.pin, arc.related, arc.timing_type,
                                                    f"cell_{edge}")
        except IrlpiError as error:
            rows.append(arc.row(edge, "delays", reason=str(error)))
            continue
        declared = left_out_note(notes, edge, arc.related, arc.pin)
        if declared and not _has_group(library, arc, edge):
            rows.append(arc.row(edge, "vectors", passed=True, reason=declared))
            continue
        try:
            arc.currents[edge] = library.output_current(arc.cell, arc.pin, arc.related, arc.timing_type, edge)
        except IrlpiError as error:
            rows.append(arc.row(edge, "vectors", reason=str(error)))
    return rows


def _has_group(library, arc, edge):
    timing = [group for group in library.pin(arc.cell, arc.pin).groups if group.name == "timing"
              and arc.related in _value(group, "related_pin").split()
              and (_value(group, "timing_type") or "combinational") == arc.timing_type]
    return any(group.name == f"output_current_{edge}" for item in timing for group in item.groups)


def charge_rows(arc, edge, header):
    """The grid of the vectors against the delay table, then the charge of every vector."""
    table, delay = arc.currents[edge], arc.delays[edge]
    rows = []
    same = table.slews == delay.index_1 and table.loads == delay.index_2
    reason = "" if same else (f"vectors on slews {_list(table.slews)} and loads {_list(table.loads)}, "
                              f"cell_{edge} on {_list(delay.index_1)} and {_list(delay.index_2)}")
    rows.append(arc.row(edge, "grid", passed=same, reason=reason))
    for slew in table.slews:
        for load in table.loads:
            value, reference, error, bound, passed = judge_charge(table.vector(slew, load), edge, header)
            rows.append(arc.row(edge, "charge", slew=slew * arc.units[0], load=load * arc.units[1],
                                value=value, reference=reference,
                                unit="fC", error=error, bound=bound, passed=passed,
                                reason="" if passed else "charge misses the load times the supply"))
    return rows


def vector_figures(vector, edge, header):
    """Delay and transition of the vector's own charge into its lumped load, in library time units.

    The voltage is the running trapezoidal charge over the load from zero at the
    first sample, as a calculator that reads the vector builds it.
    """
    swing = header.voltage * header.voltage_unit
    load = vector.load * header.capacitance_unit
    scale = header.current_unit * header.time_unit / load / swing
    shares = [0.0]
    for index in range(1, len(vector.times)):
        step = vector.times[index] - vector.times[index - 1]
        shares.append(shares[-1] + 0.5 * SIGN[edge] * (vector.currents[index] + vector.currents[index - 1]) * step
                      * scale)
    if edge == "rise":
        levels = (header.output_threshold_rise, header.slew_lower_rise, header.slew_upper_rise)
    else:
        levels = (header.output_threshold_fall, 100 - header.slew_upper_fall, 100 - header.slew_lower_fall)
    half, lower, upper = (_share_time(vector.times, shares, level / 100) for level in levels)
    return half - vector.reference_time, (upper - lower) / header.slew_derate


def _share_time(times, shares, level):
    for index in range(1, len(times)):
        if shares[index - 1] < level <= shares[index]:
            return times[index - 1] + (level - shares[index - 1]) / (shares[index] - shares[index - 1]) * (
                times[index] - times[index - 1])
    raise IrlpiError(f"the vector's charge never reaches {level:.0%} of the swing")


def shape_rows(library, arc, edge, header, bound):
    """Delay and transition of every vector against the tables at its grid point."""
    table = arc.currents[edge]
    tables = {"delay": arc.delays[edge],
              "transition": library.timing_table(arc.cell, arc.pin, arc.related, arc.timing_type,
                                                 f"{edge}_transition")}
    rows = []
    for slew in table.slews:
        for load in table.loads:
            try:
                figures = dict(zip(("delay", "transition"), vector_figures(table.vector(slew, load), edge, header)))
            except IrlpiError as error:
                rows += [arc.row(edge, part, slew=slew * arc.units[0], load=load * arc.units[1], reason=str(error))
                         for part in tables]
                continue
            for part, lookup in tables.items():
                value = figures[part] * arc.units[0]
                reference = lookup.lookup(slew, load) * arc.units[0]
                error = value - reference
                limit = bound.limit(reference, "ps")
                rows.append(arc.row(edge, part, slew=slew * arc.units[0], load=load * arc.units[1], value=value,
                                    reference=reference, unit="ps", error=error, bound=limit,
                                    passed=abs(error) <= limit,
                                    reason="" if abs(error) <= limit else f"the vector's {part} misses the table"))
    return rows


def sensitise(arc, library, known):
    """Clock pin and side-input ties that open the arc in OpenSTA.

    Register arcs get a clock on their related pin. A latch's data arc gets a
    clock on the enable, because OpenSTA finds no path through a latch whose
    enable is tied. Side inputs whose level is the same in the first rise and
    first fall side state of the cell table are tied by case analysis.
    """
    if arc.timing_type in ("rising_edge", "falling_edge"):
        arc.clock = arc.related
    elif arc.timing_type == "combinational":
        latch = [group for group in library.cell(arc.cell).groups if group.name == "latch"]
        if latch and _value(latch[0], "data_in") == arc.related:
            enable = _value(latch[0], "enable")
            if not PIN_NAME.match(enable):
                raise IrlpiError(f"latch enable '{enable}' is not a plain pin, which the check cannot clock")
            arc.clock = enable
    else:
        raise IrlpiError(f"timing_type {arc.timing_type} is not handled by the check")
    cell = known.get(arc.cell)
    matches = [entry for entry in cell.arcs if (entry.pin, entry.related, entry.timing_type)
               == (arc.pin, arc.related, arc.timing_type)] if cell else []
    if matches:
        rise, fall = matches[0].rise[0].inputs, matches[0].fall[0].inputs
        arc.ties = tuple(sorted((pin, level) for pin, level in rise.items()
                                if fall.get(pin) == level and pin not in (arc.related, arc.clock)))


def netlist(arcs):
    """One instance for each arc, every input and the arc's output on ports of their own."""
    ports, lines = [], []
    for number, arc in enumerate(arcs, 1):
        pins = arc.inputs + (arc.pin,)
        names = [f"arc{number}_{pin}" for pin in pins]
        ports.append((names[:-1], names[-1]))
        connections = ", ".join(f".{pin}({name})" for pin, name in zip(pins, names))
        lines.append(f"  {arc.cell} arc{number} ({connections});")
    every = [name for names, output in ports for name in names + [output]]
    text = [f"module currents ({', '.join(every)});"]
    text += [f"  input {', '.join(names)};\n  output {output};" for names, output in ports]
    return "\n".join(text + lines + ["endmodule", ""])


def parasitics(arcs):
    """SPEF with each output's load in two halves joined by SPLIT_OHMS."""
    lines = ['*SPEF "IEEE 1481-1998"', '*DESIGN "currents"', '*DATE "0"', '*VENDOR "irlpi"',
             '*PROGRAM "irlpi check currents"', '*VERSION "0"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /",
             "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY", "", "*PORTS"]
    for number, arc in enumerate(arcs, 1):
        lines += [f"arc{number}_{pin} I" for pin in arc.inputs] + [f"arc{number}_{arc.pin} O"]
    for number, arc in enumerate(arcs, 1):
        load = arc.point[1]
        net, pin = f"arc{number}_{arc.pin}", f"arc{number}:{arc.pin}"
        lines += ["", f"*D_NET {net} {load:.6g}", "*CONN", f"*I {pin} O", f"*P {net} O", "*CAP",
                  f"1 {pin} {load / 2:.6g}", f"2 {net} {load / 2:.6g}", "*RES", f"1 {pin} {net} {SPLIT_OHMS:g}",
                  "*END"]
    return "\n".join(lines + [""])


def script(library_path, arcs):
    """Constraints of every arc instance, then a path report of each edge under both calculators."""
    lines = [f"read_liberty {{{library_path}}}", "read_verilog currents.v", "link_design currents",
             "set_cmd_units -time ps -capacitance fF -resistance ohm", "read_spef currents.spef"]
    reports = []
    for number, arc in enumerate(arcs, 1):
        port = f"arc{number}_{{}}"
        lines += [f"set_input_transition {arc.point[0]:.6g} [get_ports {port.format(pin)}]"
                  for pin in arc.inputs]
        lines += [f"set_case_analysis {level} [get_ports {port.format(pin)}]" for pin, level in arc.ties]
        if arc.clock:
            lines.append(f"create_clock -name clock{number} -period {PERIOD_PS:g} "
                         f"-waveform {{0 {PERIOD_PS / 2:g}}} [get_ports {port.format(arc.clock)}]")
            lines.append(f"set_propagated_clock [get_clocks clock{number}]")
        if arc.clock and arc.clock != arc.related:
            lines.append(f"set_input_delay {LATCH_DATA_PS:g} -clock clock{number} "
                         f"[get_ports {port.format(arc.related)}]")
            start = f"-through [get_pins arc{number}/{arc.related}]"
        elif arc.clock:
            start = f"-from [get_pins arc{number}/{arc.related}]"
        else:
            start = f"-from [get_ports {port.format(arc.related)}]"
        for edge in arc.delays:
            reports.append((number, edge, f"report_checks -unconstrained {start} -{edge}_to "
                                          f"[get_ports {port.format(arc.pin)}] -fields {{slew cap input_pin}} "
                                          f"-digits 4"))
    for calculator in CALCULATORS:
        lines.append(f"set_delay_calculator {calculator}")
        for number, edge, report in reports:
            lines += [f'puts "{MARK} {number} {edge} {calculator}"', report]
    return "\n".join(lines + [f'puts "{MARK} end"', ""])


def require_sta():
    program = shutil.which("sta")
    if program is None:
        raise IrlpiError("sta (OpenSTA) is not on PATH, so the ccs_ceff comparison cannot run")
    return program


def run_sta(folder, timeout=STA_SECONDS):
    """Run OpenSTA on the folder's script; the text it printed, or the reason it gave none."""
    program = require_sta()
    try:
        done = subprocess.run([program, "-no_init", "-no_splash", "-exit", "currents.tcl"], cwd=folder,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        return None, f"sta did not finish in {timeout} s"
    (Path(folder) / "sta.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        return None, f"sta ended with code {done.returncode}; see {Path(folder) / 'sta.log'}"
    if f"{MARK} end" not in done.stdout:
        return None, f"sta stopped before its last report; see {Path(folder) / 'sta.log'}"
    return done.stdout, ""


def split_reports(text):
    """The report text under each marker, keyed by arc number, edge and calculator."""
    reports, key = {}, None
    for line in text.splitlines():
        if line.startswith(MARK):
            words = line.split()
            key = (int(words[1]), words[2], words[3]) if len(words) == 4 else None
            if key:
                reports[key] = []
        elif key:
            reports[key].append(line)
    return reports


def path_delay(lines, instance, arc, edge):
    """The Incr of the instance's output pin, found right after the arc's related pin."""
    if any(line.strip() == "No paths found." for line in lines):
        return None, "OpenSTA found no path"
    pins = []
    for line in lines:
        match = PATH_LINE.match(line)
        if match:
            pins.append((match.group(3), match.group(2), match.group(1).split()))
    for (before, before_edge, _), (pin, pin_edge, numbers) in zip(pins, pins[1:]):
        if pin != f"{instance}/{arc.pin}" or pin_edge != EDGE_MARK[edge]:
            continue
        if before != f"{instance}/{arc.related}":
            return None, f"the path reaches {pin} from {before}, not from the arc's related pin"
        if not _input_edge_fits(arc, edge, before_edge):
            return None, f"the path enters {before} on the wrong edge for a {arc.timing_type} {arc.sense} arc"
        return float(numbers[-2]), ""
    return None, f"no path line of {instance}/{arc.pin} on the {edge} edge could be read"


def ccs_rows(arcs, text, reason, bound):
    """One row per arc and edge: the ccs_ceff delay against the table, the dmp figure beside it."""
    reports = split_reports(text) if text else {}
    rows = []
    for number, arc in enumerate(arcs, 1):
        slew, load = arc.point
        time, capacitance = arc.units
        for edge, table in arc.delays.items():
            reference = table.lookup(slew / time, load / capacitance) * time
            common = dict(slew=slew, load=load, reference=reference, unit="ps")
            figures, why = {}, reason
            for calculator in CALCULATORS if not why else ():
                figures[calculator], why = path_delay(reports.get((number, edge, calculator), []),
                                                      f"arc{number}", arc, edge)
                if why:
                    why = f"{calculator}: {why}"
                    break
            if why:
                rows.append(arc.row(edge, "ccs_ceff", reason=why, **common))
                continue
            ccs, dmp = figures["ccs_ceff"], figures["dmp_ceff_elmore"]
            error, limit, passed, why = judge_delay(bound, ccs, dmp, reference)
            rows.append(arc.row(edge, "ccs_ceff", value=ccs, dmp_ceff=dmp, error=error, bound=limit,
                                passed=passed, reason=why, **common))
    return rows


def check_library(path, folder, bound, known, timeout=STA_SECONDS):
    """Every arc of one library: its vectors, then one sta run over the arcs that have them."""
    path = Path(path).resolve()
    try:
        library = read_library(path)
        header = read_header(path)
        arcs = library_arcs(library)
        notes = banner_notes(path)
    except IrlpiError as error:
        return [_library_row(path, str(error))]
    if not arcs:
        return [_library_row(path, f"{path}: no timing arc with cell_rise or cell_fall")]

    # vectors
    rows, ready = [], []
    units = (header.time_unit / 1e-12, header.capacitance_unit / 1e-15)
    for arc in arcs:
        arc.units = units
        rows += read_tables(library, arc, notes)
        for edge in list(arc.delays):
            if edge in arc.currents:
                rows += charge_rows(arc, edge, header)
                rows += shape_rows(library, arc, edge, header, bound)
            else:
                del arc.delays[edge]
        if not arc.delays:
            continue
        try:
            sensitise(arc, library, known)
            slew, load = grid_point(next(iter(arc.delays.values())))
            arc.point = (slew * units[0], load * units[1])
        except IrlpiError as error:
            rows += [arc.row(edge, "ccs_ceff", reason=str(error)) for edge in arc.delays]
            continue
        ready.append(arc)
    if not ready:
        return rows

    # one sta run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "currents.v").write_text(netlist(ready))
    (folder / "currents.spef").write_text(parasitics(ready))
    (folder / "currents.tcl").write_text(script(path, ready))
    text, reason = run_sta(folder, timeout)
    return rows + ccs_rows(ready, text, reason, bound)


def check_currents(lib_folder, corner_name, names, work, bound=None, timeout=STA_SECONDS):
    """Every named cell's library at the corner; the rows and the seconds each library took."""
    bound = read_bound() if bound is None else bound
    require_sta()
    known = load_cells()
    rows, seconds = [], {}
    for name in names:
        started = time.monotonic()
        folder = Path(work).resolve() / "check" / "currents" / name
        rows += check_library(Path(lib_folder) / corner_name / f"{name}.lib", folder, bound, known, timeout)
        seconds[name] = time.monotonic() - started
        print(f"irlpi check: {name} in {seconds[name]:.2f} s", file=sys.stderr)
    return rows, seconds, bound


def write_rows(path, rows):
    return write_csv(path, Row, rows)


def summary(rows):
    """A line for each arc, edge and part: rows, misses and the worst error against its bound."""
    groups = {}
    for row in rows:
        groups.setdefault((row.cell, f"{row.related}>{row.pin}", row.edge, row.part), []).append(row)
    lines = [f"{'cell':22} {'arc':10} {'edge':4} {'part':8} {'rows':>5} {'misses':>6} {'worst error':>12} "
             f"{'bound':>9}  at"]
    for (cell, arc, edge, part), members in groups.items():
        judged = [row for row in members if row.error is not None]
        head = (f"{cell:22} {arc:10} {edge:4} {part:8} {len(members):5d} "
                f"{sum(not row.passed for row in members):6d}")
        if not judged:
            reasons = [row.reason for row in members if row.reason]
            lines.append(f"{head}  {reasons[0]}" if reasons else head)
            continue
        largest = max(judged, key=lambda row: abs(row.error) / row.bound if row.bound else float("inf"))
        lines.append(f"{head} {largest.error:+9.4g} {largest.unit:2} {largest.bound:6.3g} {largest.unit:2}  "
                     f"({largest.slew:g}, {largest.load:g})")
    return lines


def _library_row(path, reason):
    return Row(path.stem, "", "", "", "", "library", None, None, None, None, None, "", None, None, False, reason)


def input_pins(library, cell):
    pins = [group for group in library.cell(cell).groups if group.name == "pin"
            and _value(group, "direction") == "input"]
    return [name for group in pins for name in group.arguments]


def _input_edge_fits(arc, edge, mark):
    if arc.timing_type == "rising_edge":
        return mark == "^"
    if arc.timing_type == "falling_edge":
        return mark == "v"
    if arc.sense == "positive_unate":
        return mark == EDGE_MARK[edge]
    if arc.sense == "negative_unate":
        return mark != EDGE_MARK[edge]
    return True


def _value(group, name):
    attribute = group.attribute(name)
    return attribute.value.strip() if attribute is not None and isinstance(attribute.value, str) else ""


def _list(values):
    return " ".join(f"{value:g}" for value in values)

