import argparse
import csv
import json
import math
import re
import sys
from dataclasses import dataclass, fields
from pathlib import Path

from irlpi.check import cell_text
from irlpi.check.constraints import read_bound
from irlpi.check.pi_ceff import BOUNDED, Row
from irlpi.errors import InputError, IrlpiError
from irlpi.kit.liberty_header import read_header
from irlpi.kit.paths import kit_from_environment
from irlpi.liberty.current import banner_run
from irlpi.reduce.net import FIGURES, transistor_figures
from irlpi.reduce.network import read_record
from irlpi.reduce.opensta import NET_CALCULATORS, run_opensta
from irlpi.study import read_study

# nets whose results were read while the form of irlpi's figures was chosen, so they are not unseen by it
SEEN = tuple(f"{cell}_ASAP7_75t_R_M7_{length}" for cell in ("ICGx3", "DFFHQNx3")
             for length in ("250um_load2", "250um_load16", "500um_load2", "500um_load16")) + tuple(
    f"{cell}_ASAP7_75t_R_M7_300um_w0.032_s0.032" for cell in ("DFFHQNx1", "ICGx3"))

EDGES = ("rise", "fall")
SUFFIX = "_ASAP7_75t_R"
FIGURE_NAMES = {"pin_delay_ps": "driver-pin delay", "pin_transition_ps": "driver-pin slew",
                "far_delay_ps": "far-end delay", "far_transition_ps": "far-end slew"}
OPENSTA_FIGURES = {"pin_delay_ps": "driver_delay", "pin_transition_ps": "driver_slew",
                   "far_delay_ps": "far_delay", "far_transition_ps": "far_slew"}
# the reduction's methods in the report, in its column order, with their headings
METHODS = {BOUNDED: "irlpi", "ceff_ramp_miller_1": "usual model", "ramp_resistance_miller_1": "ramp behind R",
           "through_pi": "through pi"}
SOURCES = {**METHODS, **{calculator: calculator for calculator in NET_CALCULATORS}}
MILLER = ("ceff_ramp_miller_0", "ceff_ramp_miller_1", "ceff_ramp_miller_2")
# the default net of every driver: the sweeps ran on it
DEFAULT_NET = {"layer": "M7", "length_um": 300.0, "width_um": 0.032, "spacing_um": 0.032, "receiver_load": 1.0}
SWEEP_WIRE = "0.032 at 0.032"
SWEEP_COLUMNS = ("bus", "driver", "wire (um)", "load", "case", "quiet delay (ps)", "peak change (ps)",
                 "at skew (ps)", "window (ps)", "width (ps)", "settled change (ps)", "closed", "crossings > 1", "run")
NOISE = re.compile(r"^(-?\d+(?:\.\d+)?)(?: to (-?\d+(?:\.\d+)?))? ps, (\d+) of (\d+) points, (\d+) mV$")
NUMBER = re.compile(r"^-?\d+(?:\.\d+)?$")
# the sweep's quiet run and the bus record's agree within this when both are of one net
QUIET_MATCH_PS = 1.0


@dataclass(frozen=True)
class SweepCase:
    """One row of the cases table of the RC sweep report."""
    bus: str
    driver: str
    wire: str
    load: float
    case: str
    quiet_ps: float
    peak_ps: float
    peak_skew_ps: float
    settled_ps: float
    noise_span_ps: tuple
    run: str
    line: int

    def noisy_peak(self):
        return self.noise_span_ps is not None and self.noise_span_ps[0] <= self.peak_skew_ps <= self.noise_span_ps[1]


@dataclass(frozen=True)
class Error:
    """One figure of one source against ngspice on one net and edge."""
    net: str
    edge: str
    value: float
    truth: float
    limit: float

    @property
    def ps(self):
        return self.value - self.truth

    @property
    def share(self):
        return abs(self.ps) / self.limit


@dataclass
class Net:
    name: str
    work: Path
    reduction: dict
    record: dict
    record_path: Path
    held_out: bool
    limits: dict
    passed: dict
    opensta: dict

    @property
    def label(self):
        bus = self.record["bus"]
        wire = "" if (bus["width_um"], bus["spacing_um"]) == (DEFAULT_NET["width_um"], DEFAULT_NET["spacing_um"]) \
            else f" {bus['width_um']:g} at {bus['spacing_um']:g} um,"
        load = self.record["receiver_load_inputs"]
        return f"{short(self.reduction['cell'])} {bus['length_um']:g} um,{wire} load {load:g}"


# inputs

def read_check_rows(path):
    """The rows of the check's CSV, typed; a missing file, header or cell fails."""
    path = Path(path)
    if not path.is_file():
        raise InputError("check CSV not found; irlpi check pi-ceff writes it", path)
    names = [item.name for item in fields(Row)]
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != names:
            raise InputError(f"header is {header}, not that of irlpi check pi-ceff", path, 1)
        rows = []
        for line, cells in enumerate(reader, 2):
            if len(cells) != len(names):
                raise InputError(f"has {len(cells)} cells, not {len(names)}", path, line)
            row = dict(zip(names, cells))
            try:
                for name in ("length_um", "receiver_load", "transistor", "value", "error", "limit"):
                    row[name] = float(row[name])
            except ValueError:
                raise InputError(f"cell {name} is {row[name]!r}, not a number", path, line) from None
            for name in ("passed", "gate", "held_out"):
                if row[name] not in ("True", "False"):
                    raise InputError(f"cell {name} is {row[name]!r}, not True or False", path, line)
                row[name] = row[name] == "True"
            if row["edge"] not in EDGES or row["figure"] not in FIGURES or not row["net"]:
                raise InputError(f"names net {row['net']!r}, edge {row['edge']!r} and figure {row['figure']!r}",
                                 path, line)
            if not (row["limit"] > 0 and math.isfinite(row["limit"])):
                raise InputError(f"limit is {row['limit']!r}", path, line)
            rows.append(row | {"line": line})
    if not rows:
        raise InputError("holds no rows", path)
    return rows


def read_reduction(work, name):
    path = Path(work) / "reduce" / f"{name}.json"
    if not path.is_file():
        raise InputError("reduction record not found; irlpi check pi-ceff writes it", path)
    try:
        reduction = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"not valid JSON ({error})", path) from None
    for key in ("run", "bus_record", "bus_run", "library", "cell", "generated_by", "edges"):
        if key not in reduction:
            raise InputError(f"has no {key}", path)
    for edge in EDGES:
        result = reduction["edges"].get(edge) if isinstance(reduction["edges"], dict) else None
        if not isinstance(result, dict) or not isinstance(result.get("figures"), dict):
            raise InputError(f"has no figures of the {edge} edge", path)
        for source, names in [("ngspice", FIGURES)] + [(method, _method_figures(method)) for method in
                                                       (*METHODS, *MILLER)]:
            values = result.get("ngspice") if source == "ngspice" else result["figures"].get(source)
            for figure in names:
                value = values.get(figure) if isinstance(values, dict) else None
                if not _positive(value):
                    raise InputError(f"{edge} {source} {figure} is {value!r}, not a positive number", path)
    return path, reduction


def _method_figures(method):
    return FIGURES[:2] if method == "through_pi" else FIGURES


def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def check_against_csv(rows, reduction, path, bound):
    """Every CSV row of the net must give the reduction record's figure and the bound's limit, as the check
    wrote them."""
    for row in rows:
        result = reduction["edges"][row["edge"]]
        if cell_text(bound.limit(result["ngspice"][row["figure"]], "ps")) != cell_text(row["limit"]):
            raise InputError(f"line {row['line']} of the check's CSV has a limit of {row['limit']:g} ps, not that "
                             f"of the pi_ceff bound, so the check ran with another bound", path)
        values = result["figures"].get(row["method"], {})
        if row["figure"] not in values:
            raise InputError(f"has no {row['edge']} {row['method']} {row['figure']}, which the check's CSV "
                             f"gives on its line {row['line']}", path)
        pairs = ((values[row["figure"]], row["value"]), (result["ngspice"][row["figure"]], row["transistor"]))
        if any(cell_text(float(stored)) != cell_text(listed) for stored, listed in pairs):
            raise InputError(f"{row['edge']} {row['method']} {row['figure']} differs from line {row['line']} of "
                             f"the check's CSV, so the two are of different runs", path)
    for edge in EDGES:
        listed = {row["figure"] for row in rows if row["edge"] == edge and row["method"] == BOUNDED}
        if listed != set(FIGURES):
            raise InputError(f"the check's CSV lacks irlpi's {edge} {', '.join(sorted(set(FIGURES) - listed))}",
                             path)


def open_bus_record(reduction, path):
    record_path = Path(reduction["bus_record"])
    if not record_path.is_file():
        raise InputError(f"names bus record {record_path}, which is not there", path)
    record = read_record(record_path)
    if record["run"] != reduction["bus_run"]:
        raise InputError(f"was made from bus run {reduction['bus_run']}, but {record_path} is of run "
                         f"{record['run']}", path)
    for edge in EDGES:
        if transistor_figures(record, edge) != reduction["edges"][edge]["ngspice"]:
            raise InputError(f"ngspice {edge} figures differ from those of {record_path}", path)
    return record_path, record


def read_sweep_cases(path):
    """The cases table of the RC sweep report; a missing table or a row that does not parse fails."""
    path = Path(path)
    if not path.is_file():
        raise InputError("RC sweep report not found", path)
    lines = path.read_text().splitlines()
    try:
        start = lines.index("## Cases")
    except ValueError:
        raise InputError("has no Cases section", path) from None
    header = next((number for number in range(start, len(lines)) if lines[number].startswith("|")), None)
    if header is None or _cells(lines[header]) != list(SWEEP_COLUMNS):
        raise InputError("the Cases table does not have the columns of the RC sweep report", path,
                         None if header is None else header + 1)
    cases = []
    for number in range(header + 2, len(lines)):
        if not lines[number].startswith("|"):
            break
        cases.append(_sweep_case(_cells(lines[number]), path, number + 1))
    if not cases:
        raise InputError("the Cases table has no rows", path)
    return cases


def _cells(line):
    if not line.endswith("|"):
        return None
    return [cell.strip() for cell in line.strip()[1:-1].split("|")]


def _sweep_case(cells, path, line):
    if cells is None or len(cells) != len(SWEEP_COLUMNS):
        raise InputError(f"row has {0 if cells is None else len(cells)} cells, not {len(SWEEP_COLUMNS)}", path,
                         line)
    row = dict(zip(SWEEP_COLUMNS, cells))
    numbers = {}
    for column in ("load", "quiet delay (ps)", "peak change (ps)", "at skew (ps)", "settled change (ps)"):
        if not NUMBER.match(row[column]):
            raise InputError(f"{column} is {row[column]!r}, not a number", path, line)
        numbers[column] = float(row[column])
    span = None
    if row["crossings > 1"] != "none":
        match = NOISE.match(row["crossings > 1"])
        if not match:
            raise InputError(f"crossings > 1 is {row['crossings > 1']!r}, neither none nor a span of skews", path,
                             line)
        first = float(match.group(1))
        span = (first, float(match.group(2)) if match.group(2) else first)
        if span[1] < span[0]:
            raise InputError(f"crossings > 1 runs backwards: {row['crossings > 1']!r}", path, line)
    if not re.match(r"^sweep-\S+", row["run"]):
        raise InputError(f"run is {row['run']!r}, not a sweep run", path, line)
    return SweepCase(row["bus"], row["driver"], row["wire (um)"], numbers["load"], row["case"],
                     numbers["quiet delay (ps)"], numbers["peak change (ps)"], numbers["at skew (ps)"],
                     numbers["settled change (ps)"], span, row["run"], line)


def open_nets(works, kit, bound):
    """Every net of the checks' CSVs, with its reduction, bus record and OpenSTA figures."""
    nets = {}
    for work in works:
        rows = read_check_rows(Path(work) / "check" / "pi_ceff.csv")
        for name in dict.fromkeys(row["net"] for row in rows):
            if name in nets:
                raise InputError(f"net {name} is in the checks of both {nets[name].work} and {work}")
            own = [row for row in rows if row["net"] == name]
            path, reduction = read_reduction(work, name)
            check_against_csv(own, reduction, path, bound)
            record_path, record = open_bus_record(reduction, path)
            gated = [row for row in own if row["method"] == BOUNDED]
            kit_header = read_header(kit.liberty(record["corner"]))
            opensta = run_opensta(record, Path(reduction["library"]).parent,
                                  Path(work) / "report" / "pi_ceff" / name, kit_header, source=str(record_path),
                                  required=())
            nets[name] = Net(name, Path(work), reduction, record, record_path, own[0]["held_out"],
                             {(row["edge"], row["figure"]): row["limit"] for row in gated},
                             {(row["edge"], row["figure"]): row["passed"] for row in gated}, opensta)
    return list(nets.values())


# figures

def value_of(net, edge, source, figure):
    """A source's figure in ps, or None with the reason it has none."""
    if source in METHODS:
        value = net.reduction["edges"][edge]["figures"][source].get(figure)
        return (value, "") if value is not None else (None, "no far end")
    entry = net.opensta["calculators"][source][edge]
    value = entry[OPENSTA_FIGURES[figure]]
    return (value * 1e12, "") if value is not None else (None, entry["reason"])


def truth_of(net, edge, figure):
    return net.reduction["edges"][edge]["ngspice"][figure]


def errors(nets, source, figure):
    """Errors of a source on every net and edge, and the net-edge pairs where it gave no figure."""
    found, missing = [], []
    for net in nets:
        for edge in EDGES:
            value, _ = value_of(net, edge, source, figure)
            if value is None:
                missing.append((net.name, edge))
                continue
            found.append(Error(net.label, edge, value, truth_of(net, edge, figure), net.limits[(edge, figure)]))
    return found, missing


def worst(found):
    """The error that takes the largest share of its bound; the first of equal ones."""
    chosen = None
    for error in found:
        if chosen is None or error.share > chosen.share:
            chosen = error
    return chosen


def short(name):
    return name.replace(SUFFIX, "")


def percent(value, truth):
    return f"{(value - truth) / truth:+.1%}"


# report

def summary_lines(nets, bound):
    lines = ["| source | " + " | ".join(FIGURE_NAMES.values()) + " |", "|---" * (len(FIGURES) + 1) + "|",
             "| bound | " + " | ".join([f"{bound.error_pct:g}% or {bound.error_ps:g} ps"] * len(FIGURES)) + " |"]
    for source, heading in SOURCES.items():
        cells = []
        for figure in FIGURES:
            if source == "through_pi" and figure not in _method_figures(source):
                cells.append("")
                continue
            found, missing = errors(nets, source, figure)
            chosen = worst(found)
            cell = "no figure" if chosen is None else \
                f"{percent(chosen.value, chosen.truth)}, {chosen.ps:+.1f} ps on {chosen.net} {chosen.edge}"
            if missing and chosen is not None:
                cell += f" (no figure on {len(missing)} of {len(missing) + len(found)})"
            cells.append(cell)
        name = heading if source in METHODS else f"OpenSTA {heading}"
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def net_lines(nets):
    lines = ["| net | bus folder | held out | read while the method was chosen | bus run | segments | "
             "aggressor driver | reduction run | library run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for net in nets:
        lines.append(f"| {net.label} | {net.name} | {'yes' if net.held_out else 'no'} | "
                     f"{'yes' if net.name in SEEN else 'no'} | {net.record['run']} | "
                     f"{net.record['segments']} | {short(net.record['aggressor_driver'])} | {net.reduction['run']} | "
                     f"{banner_run(net.reduction['library'])} |")
    return lines


def figure_lines(nets, figure):
    sources = [source for source in SOURCES if figure in _method_figures(source) or source not in METHODS]
    lines = ["| net | edge | ngspice | " + " | ".join(SOURCES[source] for source in sources) + " |",
             "|---" * (len(sources) + 3) + "|"]
    for net in nets:
        for edge in EDGES:
            truth = truth_of(net, edge, figure)
            cells = []
            for source in sources:
                value, _ = value_of(net, edge, source, figure)
                if value is None:
                    cells.append("none")
                    continue
                cell = f"{value:.1f} ({percent(value, truth)})"
                if source == BOUNDED and not net.passed[(edge, figure)]:
                    cell += " beyond"
                cells.append(cell)
            lines.append(f"| {net.label} | {edge} | {truth:.1f} | " + " | ".join(cells) + " |")
    return lines


def absent_lines(nets):
    lines = []
    for net in nets:
        for edge in EDGES:
            for calculator in NET_CALCULATORS:
                entry = net.opensta["calculators"][calculator][edge]
                if entry["reason"]:
                    lines.append(f"| {net.label} | {edge} | {calculator} | {entry['reason']} |")
    if not lines:
        return ["Every OpenSTA calculator gave all four figures on every net and edge."]
    return ["OpenSTA gave no figure in these cases, which the tables show as none.", "",
            "| net | edge | calculator | reason |", "|---|---|---|---|"] + lines


def is_default(net):
    bus = net.record["bus"]
    return (bus["layer"], float(bus["length_um"]), bus["width_um"], bus["spacing_um"],
            float(net.record["receiver_load_inputs"])) == tuple(DEFAULT_NET.values())


def range_rows(nets, cases, drivers):
    """For each driver and edge: the usual model's far-end delay at Miller 0, 1 and 2 and the sweep's peaks."""
    defaults = {net.reduction["cell"]: net for net in nets if is_default(net)}
    missing = [driver for driver in drivers if driver not in defaults]
    if missing:
        raise IrlpiError(f"no checked reduction of the default net (300 um of M7, 0.032 um at 0.032 um, one receiver "
                         f"load) of {', '.join(missing)}; run irlpi check pi-ceff on it first")
    rows = []
    for driver in drivers:
        net = defaults[driver]
        for edge in EDGES:
            far = [net.reduction["edges"][edge]["figures"][method]["far_delay_ps"] for method in MILLER]
            found = {}
            for direction in ("same", "opposite"):
                name = f"{direction}_{edge}"
                matches = [case for case in cases if case.bus == short(driver) and case.wire == SWEEP_WIRE
                           and case.load == DEFAULT_NET["receiver_load"] and case.case == name]
                if len(matches) != 1:
                    raise IrlpiError(f"the RC sweep report has {len(matches)} rows of case {name} on the default net "
                                     f"of {short(driver)}, not one")
                found[direction] = matches[0]
            # the bus record holds its aggressor wires low, as do the sweep cases whose aggressors rise
            low_start = found["same" if edge == "rise" else "opposite"]
            rows.append((net, edge, far, found, low_start.quiet_ps, net.record["quiet"][edge]["delay"]))
    return rows


def verdict(case, low, high, quiet_differs):
    """The kind of a sweep peak against the model's range, and the words for it."""
    if quiet_differs:
        return "not compared", "not compared, the sweep's quiet delay is not the bus record's"
    if case.noisy_peak():
        start, end = case.noise_span_ps
        return "noise failure", f"noise failure (crossings > 1 at {start:g} to {end:g} ps), not compared"
    if case.peak_ps < low:
        return "outside", f"outside, {low - case.peak_ps:.1f} ps past the Miller 0 change"
    if case.peak_ps > high:
        return "outside", f"outside, {case.peak_ps - high:.1f} ps past the Miller 2 change"
    return "inside", "inside"


def range_lines(rows):
    lines = ["| driver | edge | far-end delay at Miller 0, 1, 2 (ps) | model's change (ps) | quiet delay, sweep "
             "and bus record (ps) | same-direction peak (ps, at skew) | verdict | opposite-direction peak (ps, at "
             "skew) | verdict | sweep runs |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    kinds = []
    for net, edge, far, found, sweep_quiet, record_quiet in rows:
        low, high = far[0] - far[1], far[2] - far[1]
        cells = [short(net.reduction["cell"]), edge, ", ".join(f"{value:.1f}" for value in far),
                 f"{low:+.1f} to {high:+.1f}", f"{sweep_quiet:.1f}, {record_quiet:.1f}"]
        for direction in ("same", "opposite"):
            case = found[direction]
            kind, text = verdict(case, low, high, abs(sweep_quiet - record_quiet) > QUIET_MATCH_PS)
            kinds.append((direction, kind))
            cells += [f"{case.peak_ps:+.2f} at {case.peak_skew_ps:g}", text]
        cells.append(", ".join(dict.fromkeys(found[direction].run for direction in ("same", "opposite"))))
        lines.append("| " + " | ".join(cells) + " |")
    return lines, kinds


def main(argv=None):
    parser = argparse.ArgumentParser(description="reports/pi_ceff.md: irlpi's reduction, the usual model and "
                                                 "OpenSTA against ngspice on the checked bus nets")
    parser.add_argument("--work", type=Path, action="append", required=True,
                        help="work folder of an irlpi check pi-ceff run (repeatable)")
    parser.add_argument("--sweep", type=Path, default=Path("reports/sweep_rc.md"), help="the RC sweep report")
    parser.add_argument("--study", type=Path, default=Path("study.toml"))
    parser.add_argument("--output", type=Path, default=Path("reports/pi_ceff.md"))
    words = list(sys.argv[1:] if argv is None else argv)
    options = parser.parse_args(words)
    try:
        study = read_study(options.study)
        bound = read_bound(section="pi_ceff")
        cases = read_sweep_cases(options.sweep)
        nets = open_nets(options.work, kit_from_environment(), bound)
        rows = range_rows(nets, cases, study.drivers)
        text = report(nets, bound, rows, words)
    except IrlpiError as error:
        print(f"pi_ceff_report: {error}", file=sys.stderr)
        return 1
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    print(f"pi_ceff_report: wrote {options.output}", file=sys.stderr)
    return 0


def report(nets, bound, rows, words):
    checks = sorted({net.reduction["generated_by"].split(": ", 1)[-1] for net in nets})
    gated = [passed for net in nets for passed in net.passed.values()]
    held_out = sum(net.held_out for net in nets)
    unseen = sum(net.held_out and net.name not in SEEN for net in nets)
    ranges, kinds = range_lines(rows)
    lines = [
        "# Pi model and Ceff on the bus nets",
        "",
        "irlpi reduces the victim's coupled bus net to a pi model from four moments of its driving-point "
        "admittance and iterates the cell's NLDM tables to an effective capacitance (Ceff) on it. Its bounded "
        "figures are the driver-pin delay and slew from the cell's own output current on the coupled network, "
        "and the far-end delay and slew from the cell's current at Ceff driving the pi, whose pin waveform then "
        "drives the coupled network. Each figure is held to ngspice running the transistor cell on the whole "
        "bus, with the quiet aggressors held by their drivers. The usual model (ceff_ramp_miller_1) grounds the "
        "coupling at Miller factor 1, takes Ceff of that ladder's pi and drives the ladder with the table's ramp. "
        "The ramp behind R is a ramp behind a resistance fitted at the usual model's Ceff, on the same ladder, and "
        "through pi is the driver pin of the Ceff current source on the coupled pi alone. OpenSTA 3.1.0 reads the "
        "Liberty files and a SPEF of the victim's whole ladder with its coupling grounded at Miller factor 1. Its "
        "four delay calculators are peers here and are not held to the bound.",
        "",
        f"Generated by `python tools/pi_ceff_report.py {' '.join(words)}` from the records of "
        + " and ".join(f"`{command}`" for command in checks)
        + ". Delays run from the clock input's 50 percent crossing, and slews are 10 to 90 percent over the "
        "library's derate, all in ps.",
        "",
        "## Summary",
        "",
        f"Each cell gives the worst error over {_count(len(nets), 'checked net')} ({_held_out(held_out)}) and both "
        "edges, which is the error that takes the largest share of its bound, in percent and ps of the ngspice "
        f"figure, with the net and edge where it occurs. irlpi is within the bound on {sum(gated)} of "
        f"{len(gated)} figures. Of the nets at held-out points of the study, {unseen} were first run with the "
        "method as it stands, and the others were read while it was chosen (Nets). The receiver load sits on the "
        "receiver's output, so the two held-out loads of a net give the same reduction and differ only in "
        "ngspice's figures.",
        "",
        *summary_lines(nets, bound),
        "",
        _range_summary(kinds),
        "",
        "## Nets",
        "",
        "Each OpenSTA log is at WORK/report/pi_ceff/NET/sta.log in the work folder of the net's check.",
        "",
        *net_lines(nets),
        "",
        "## Figures",
        "",
        "Each figure is given with its error against ngspice. An irlpi figure past the bound is marked beyond.",
        "",
    ]
    for figure, name in FIGURE_NAMES.items():
        lines += [f"### {name[0].upper()}{name[1:]} (ps)", "", *figure_lines(nets, figure), ""]
    lines += absent_lines(nets) + [""]
    lines += [
        "## The usual model's range on the default nets",
        "",
        "Neighbours that switch the same way as the victim take its coupling out (Miller factor 0), and "
        "neighbours that switch the opposite way double it (Miller factor 2). The usual model therefore admits "
        "a delay change from its far-end delay at Miller 0 less that at Miller 1 up to its far-end delay at "
        "Miller 2 less that at Miller 1. The RC sweeps measured the delay change over the aggressor skew on the "
        "default net of each driver (300 um of M7, 0.032 um wide at 0.032 um, one receiver load), and their "
        "report, RC sweeps over aggressor skew, section Cases, gives the peak change of each case with its skew. "
        "The sweeps take the victim delay to the receiver's output, not to the far end, so delay changes are "
        "compared and delays are not. A change at the receiver's output also holds the receiver's own change with "
        "its input slew, which the model's far-end figures do not. A negative peak is the least change of its "
        "case and a positive one the greatest, and each is set against the model's range. A peak at a skew where "
        "the receiver output crossed its threshold more than once is a noise failure and not a delay change, so it "
        "is not compared. The quiet delays of the sweep's cases whose aggressors rise (their wires start low, as "
        "the bus record holds them) are given beside the bus record's, and a case is compared only where the two "
        f"agree within {QUIET_MATCH_PS:g} ps.",
        "",
        *ranges,
        "",
        "Not compared are the other extreme of each case, which the sweep report does not give, the peaks in "
        "noise failures and the rest of each sweep curve, whose points are no longer on disk. This comparison is "
        "reported and gates nothing.",
        "",
    ]
    return "\n".join(lines)


def _count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def _held_out(count):
    return "none at held-out points of the study" if count == 0 else f"{count} of them at held-out points of the study"


def _range_summary(kinds):
    """The sweep peaks against the usual model's range, counted by direction."""
    phrases = {"inside": "lie inside the usual model's range of delay change",
               "outside": "lie outside the usual model's range of delay change",
               "noise failure": "lie in noise failures and are not compared",
               "not compared": "are on a net whose sweep quiet delay is not the bus record's"}
    sentences = []
    for direction in ("same", "opposite"):
        found = [kind for side, kind in kinds if side == direction]
        counted = [f"{found.count(kind)} {phrase}" for kind, phrase in phrases.items() if kind in found]
        sentences.append(f"Of the {len(found)} {direction}-direction sweep peaks on the default nets, "
                         f"{', '.join(counted[:-1]) + ' and ' if len(counted) > 1 else ''}{counted[-1]}.")
    return " ".join(sentences)


if __name__ == "__main__":
    sys.exit(main())
