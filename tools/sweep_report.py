import argparse
import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

from irlpi.errors import InputError, IrlpiError
from irlpi.sweep.curve import WINDOW_THRESHOLD
from irlpi.sweep.run import COLUMNS, MAX_STEP, TEXT_COLUMNS, Case, case_json, read_bus_record

COMMAND = "python tools/sweep_report.py"
CELL_SUFFIX = "_ASAP7_75t_R"
THRESHOLD_PS = WINDOW_THRESHOLD * 1e12
FULL_CASES = ("same_rise", "same_fall", "opposite_rise", "opposite_fall")
LOAD_CASES = ("same_rise", "opposite_rise")
FAR_CASES = ("same_rise_active_3_5", "same_rise_active_2_6", "same_rise_active_1_7", "same_rise_active_0_8")
COUNT_CASES = ("same_rise_active_3", "same_rise_active_3_5", "same_rise_active_2_3_5", "same_rise_active_2_3_5_6",
               "same_rise_active_1_2_3_5_6", "same_rise_active_1_2_3_5_6_7", "same_rise_active_0_1_2_3_5_6_7",
               "same_rise_active_0_1_2_3_5_6_7_8")
COUNT_SKEWS_PS = (-400.0, -380.0)
AUTO_BUS = "ICGx3_auto"
EXAMPLE_SKEWS_PS = (-100.0, 200.0)
PAPER = ('Ogasahara, Hashimoto and Onoye, "Measurement of Inductive Coupling Effect on Timing in 90nm Global '
         'Interconnects"')

RUN_LINE = re.compile(r"irlpi sweep: run (\S+), (\d+) sweep points? simulated and (\d+) read from the cache, "
                      r"(\d+) other runs? simulated and (\d+) read from the cache, (\d+) s of ngspice CPU")
# the run line before sweep points were counted apart from the receiver load and auto step
OLD_RUN_LINE = re.compile(r"irlpi sweep: run (\S+), (\d+) points simulated and (\d+) read from the cache, "
                          r"(\d+) s of ngspice CPU")
WROTE_LINE = re.compile(r"irlpi sweep: (\w+): peak delay change .*; wrote (.+\.csv)")
BUS_LINE = re.compile(r"irlpi bus: \d+ segments; wrote \S+/bus\.json")
STARTED_LINE = re.compile(r"irlpi sweep: \d+ case\(s\) of \d+ skews on bus \S+, \d+ points with the quiet "
                          r"references")
FAILED_LINE = re.compile(r"irlpi( [a-z ]+)?: (error: |stopped)|Traceback ")


@dataclass(frozen=True)
class Curve:
    bus: str
    name: str
    path: Path
    run: str
    active: tuple | None
    step_ps: float
    span_ps: tuple
    quiet_ps: float
    peak: tuple
    window: tuple | None
    width_ps: float
    settled_ps: float
    ends_ps: tuple
    closed: bool
    note: str | None
    corner: str
    ngspice: str
    rows: tuple
    # INVx1 rise and fall delays of an auto step, in ps
    auto_step: tuple | None = None
    # runs that added a skew range to the case file, and their steps in ps
    ranges: tuple = ()
    steps_ps: tuple = ()

    @property
    def label(self):
        return f"{self.bus}/{self.name}"


@dataclass(frozen=True)
class LogRun:
    name: str
    simulated: int
    cached: int
    cpu_s: int
    wrote: tuple


# reading the work folder

def _value(record, path, *keys):
    value = record
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise InputError(f"has no {'.'.join(keys)}", path)
        value = value[key]
    return value


def _number(record, path, *keys):
    value = _value(record, path, *keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{'.'.join(keys)} is {value!r}, not a finite number", path)
    return float(value)


def read_buses(work, names):
    buses = {}
    for name in names:
        path, record = read_bus_record(work, name)
        for key in ("width_um", "spacing_um", "coupling_ff_per_um", "victim", "wires"):
            _number(record, path, "bus", key)
        _value(record, path, "bus", "layer")
        _number(record, path, "receiver_load_inputs")
        buses[name] = record
    return buses


def read_rows(path, points, digest, ladder):
    """The CSV rows of a case, every number checked, each of the case record's bus digest and ladder."""
    try:
        stream = open(path, newline="", encoding="utf-8")
    except OSError as error:
        raise InputError(f"cannot be read ({error.strerror})", path) from None
    with stream:
        reader = csv.DictReader(stream)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise InputError(f"header is not {','.join(COLUMNS)}", path, 1)
        rows = []
        for row in reader:
            if None in row or None in row.values():
                raise InputError(f"has {len(row.get(None, ())) + len(COLUMNS)} fields, not {len(COLUMNS)}"
                                 if None in row else f"has fewer than {len(COLUMNS)} fields", path, reader.line_num)
            rows.append(_row(row, path, reader.line_num))
            for column, value in (("bus_digest", digest), ("ladder", ladder)):
                if row[column] != value:
                    raise InputError(f"{column} is {row[column]!r}, but the case record gives {value!r}", path,
                                     reader.line_num)
    if len(rows) != points:
        raise InputError(f"holds {len(rows)} points, but its record says {points}", path)
    for before, after in zip(rows, rows[1:]):
        if not before["skew_ps"] < after["skew_ps"]:
            raise InputError(f"skew {after['skew_ps']:g} ps follows {before['skew_ps']:g} ps", path)
    return tuple(rows)


def _row(row, path, line):
    parsed = {column: row[column] for column in TEXT_COLUMNS}
    for column in (column for column in COLUMNS if column not in TEXT_COLUMNS):
        text = row[column]
        if column == "glitch_peak_mv" and text == "":
            parsed[column] = None
            continue
        try:
            value = float(text)
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise InputError(f"{column} is {text!r}, not a finite number", path, line)
        parsed[column] = value
    if parsed["crossings"] != int(parsed["crossings"]) or parsed["crossings"] < 1:
        raise InputError(f"crossings is {row['crossings']!r}, not a count", path, line)
    if parsed["crossings"] > 1 and parsed["glitch_peak_mv"] is None:
        raise InputError(f"has {row['crossings']} crossings but no glitch peak", path, line)
    if not row["run"]:
        raise InputError("has no run", path, line)
    return parsed


def _case_of(record, path):
    direction = _value(record, path, "case", "direction")
    edge = _value(record, path, "case", "victim_edge")
    active = _value(record, path, "case", "active")
    if active == "all":
        return Case(direction, edge)
    if not isinstance(active, list) or not all(isinstance(wire, int) for wire in active):
        raise InputError(f"case.active is {active!r}, neither \"all\" nor a list of wires", path)
    return Case(direction, edge, tuple(active))


def _pair(record, path, *keys):
    value = _value(record, path, *keys)
    if not isinstance(value, list) or len(value) != 2 or not all(
            isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item) for item in value):
        raise InputError(f"{'.'.join(keys)} is {value!r}, not a pair of finite numbers", path)
    return float(value[0]), float(value[1])


def read_case(path, bus, bus_record):
    """One case of WORK/sweep/BUS: its CSV and the JSON record beside it."""
    record_path = path.with_suffix(".json")
    record = case_json(record_path)
    case = _case_of(record, record_path)
    if case.name != path.stem:
        raise InputError(f"holds case {case.name}, but is named {path.stem}", record_path)
    if _value(record, record_path, "bus") != bus:
        raise InputError(f"was swept on bus {record['bus']}, not on {bus}", record_path)
    digest = _value(record, record_path, "bus_digest")
    if digest != bus_record["digest"]:
        raise InputError(f"was swept on bus record digest {str(digest)[:12]} (run {record.get('bus_run')}), but bus "
                         f"{bus} now has digest {bus_record['digest'][:12]} (run {bus_record['run']}); sweep it "
                         f"again", record_path)
    ladder = _value(record, record_path, "ladder")

    def number(*keys):
        return _number(record, record_path, *keys)

    window = _value(record, record_path, "summary", "window_ps")
    if window is not None:
        window = _pair(record, record_path, "summary", "window_ps")
    closed = _value(record, record_path, "summary", "closed")
    note = _value(record, record_path, "not_closed")
    if not isinstance(closed, bool) or closed != (note is None):
        raise InputError(f"summary.closed is {closed!r} while not_closed is {note!r}", record_path)
    run = _value(record, record_path, "run")
    if not isinstance(run, str) or not run:
        raise InputError(f"run is {run!r}, not a run name", record_path)
    span = _pair(record, record_path, "skew_ps")
    ranges = _value(record, record_path, "ranges")
    if not isinstance(ranges, list) or not ranges or not all(isinstance(entry, dict) for entry in ranges):
        raise InputError(f"ranges is {ranges!r}, not a list of the sweeps that added to the case", record_path)
    runs = tuple(_value(entry, record_path, "run") for entry in ranges)
    if runs[-1] != run:
        raise InputError(f"run is {run}, but the last range was added by {runs[-1]}", record_path)
    steps = tuple(_number(entry, record_path, "step_ps") for entry in ranges)
    # the latest range swept at the auto step gives its inverter delays
    auto_step = None
    for entry in ranges:
        if _value(entry, record_path, "auto_step") is not None:
            auto_step = (_number(entry, record_path, "auto_step", "rise_delay_ps"),
                         _number(entry, record_path, "auto_step", "fall_delay_ps"))

    rows = read_rows(path, int(number("points")), digest, ladder)
    if abs(rows[0]["skew_ps"] - span[0]) > 1e-3 or abs(rows[-1]["skew_ps"] - span[1]) > 1e-3:
        raise InputError(f"runs from {rows[0]['skew_ps']:g} to {rows[-1]['skew_ps']:g} ps, but its record "
                         f"gives {span[0]:g} to {span[1]:g} ps", path)
    return Curve(
        bus=bus, name=case.name, path=path, run=run, active=case.active, step_ps=steps[-1],
        span_ps=(rows[0]["skew_ps"], rows[-1]["skew_ps"]), quiet_ps=number("quiet", "delay_ps"),
        peak=(number("summary", "peak", "skew_ps"), number("summary", "peak", "delay_change_ps")),
        window=window, width_ps=number("summary", "window_width_ps"),
        settled_ps=number("summary", "settled_change_ps"), ends_ps=_pair(record, record_path, "summary", "ends_ps"),
        closed=closed, note=note, corner=str(_value(record, record_path, "corner")),
        ngspice=str(_value(record, record_path, "ngspice")), rows=rows, auto_step=auto_step, ranges=runs,
        steps_ps=steps)


def _order(curve):
    case = curve.name.split("_active_")[0]
    active = curve.active or ()
    return curve.active is not None, len(active), active, FULL_CASES.index(case) if case in FULL_CASES else 0


def read_work(work):
    """Every bus record that WORK/sweep uses and every case curve in it, keyed by (bus, case)."""
    folder = Path(work) / "sweep"
    paths = sorted(folder.glob("*/*.csv")) if folder.is_dir() else []
    if not paths:
        raise IrlpiError(f"{folder} holds no case CSV; run irlpi sweep first")
    buses = read_buses(work, sorted({path.parent.name for path in paths}))
    curves = [read_case(path, path.parent.name, buses[path.parent.name]) for path in paths]
    curves.sort(key=lambda curve: (curve.bus, _order(curve)))
    return buses, {(curve.bus, curve.name): curve for curve in curves}


# case table

def _fixed(value, digits=1):
    # adding 0.0 turns a rounded -0.0 into 0
    return f"{round(value, digits) + 0.0:.{digits}f}"


def _count(number, noun):
    return f"{number:g} {noun}" + ("" if number == 1 else "s")


def _cell(name):
    return name.removesuffix(CELL_SUFFIX)


def _skew(value):
    # skews lie on a 1 fs grid
    return f"{round(value, 3) + 0.0:g}"


def _span(curve):
    return f"{_skew(curve.span_ps[0])} to {_skew(curve.span_ps[1])}"


def _window(curve):
    if curve.window is None:
        return "none"
    return f"{_fixed(curve.window[0])} to {_fixed(curve.window[1])}"


def _closing(curve):
    """yes, or the ends that lie more than the threshold from where they settle."""
    if curve.closed:
        return "yes"
    low, high = curve.ends_ps
    parts = []
    if abs(low - curve.settled_ps) > THRESHOLD_PS:
        parts.append(f"low end {_fixed(low, 2)}")
    if abs(high) > THRESHOLD_PS:
        parts.append(f"high end {_fixed(high, 2)}")
    if not parts:
        raise InputError(f"is marked not closed, but both ends lie within {THRESHOLD_PS:g} ps of where they "
                         f"settle", curve.path.with_suffix(".json"))
    return "no, " + " and ".join(parts)


def _glitches(curve):
    """Skews whose receiver output crossed its threshold more than once, and the largest glitch peak."""
    points = [row for row in curve.rows if row["crossings"] > 1]
    if not points:
        return "none"
    first, last = points[0]["skew_ps"], points[-1]["skew_ps"]
    where = f"{_skew(first)} ps" if first == last else f"{_skew(first)} to {_skew(last)} ps"
    peak = max(row["glitch_peak_mv"] for row in points)
    return f"{where}, {len(points)} of {len(curve.rows)} points, {_fixed(peak, 0)} mV"


def _runs(curve):
    # points read from the cache carry the run that simulated them
    others = sorted({row["run"] for row in curve.rows} - {curve.run})
    if not others:
        return curve.run
    counts = ", ".join(f"{_count(sum(row['run'] == other for row in curve.rows), 'point')} of {other}"
                       for other in others)
    return f"{curve.run} ({counts})"


def case_lines(buses, curves):
    lines = ["| bus | driver | wire (um) | load | case | quiet delay (ps) | peak change (ps) | at skew (ps) | "
             "window (ps) | width (ps) | settled change (ps) | closed | crossings > 1 | run |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for curve in curves.values():
        record = buses[curve.bus]
        wire = f"{record['bus']['width_um']:g} at {record['bus']['spacing_um']:g}"
        lines.append(
            f"| {curve.bus} | {_cell(record['victim_driver'])} | {wire} | {record['receiver_load_inputs']:g} | "
            f"{curve.name} | {_fixed(curve.quiet_ps)} | {_fixed(curve.peak[1], 2)} | {_skew(curve.peak[0])} | "
            f"{_window(curve)} | {_fixed(curve.width_ps)} | {_fixed(curve.settled_ps, 2)} | {_closing(curve)} | "
            f"{_glitches(curve)} | {_runs(curve)} |")
    return lines


# findings

def _label(key):
    return f"{key[0]}/{key[1]}"


def _names(names):
    names = list(names)
    return f"{', '.join(names[:-1])} and {names[-1]}" if len(names) > 1 else names[0]


def _not_run(missing):
    return f"Not run: {', '.join(_label(key) for key in missing)}."


def _matched(curves, bus_names, case_names):
    """For each case, its curves on every bus, or the keys of those missing."""
    found, missing = [], []
    for name in case_names:
        keys = [(bus, name) for bus in bus_names]
        absent = [key for key in keys if key not in curves]
        missing.extend(absent)
        if not absent:
            found.append((name, [curves[key] for key in keys]))
    return found, missing


def _agreement(agreeing, others, claim, denial):
    if not others:
        return f"{claim} in {_names(agreeing)}, which agrees with the paper."
    if not agreeing:
        return f"{denial} in {_names(others)}, which does not agree with the paper."
    return (f"{claim} in {_names(agreeing)}, which agrees with the paper, but not in {_names(others)}, which "
            f"does not agree.")


def _verdict(agrees):
    return "agrees" if agrees else "does not agree"


def _run_list(found):
    return ", ".join(dict.fromkeys(curve.run for curve in found))


def load_lines(buses, curves, base="ICGx3", loaded="ICGx3_load32"):
    loads = [f"the receiver of {bus} drives {_count(buses[bus]['receiver_load_inputs'], 'INVx1 input')}"
             for bus in (base, loaded) if bus in buses]
    text = (f"The paper finds that a larger receiver load widens the susceptible timing range, because the "
            f"slower receiver transition leaves a wider range open to the noise (section IV.B and Fig. 16).")
    if loads:
        text += f" Here {' and '.join(loads)}."
    lines = [text]
    found, missing = _matched(curves, (base, loaded), LOAD_CASES)
    if found:
        lines += ["", f"| case | {base} window width (ps) | {loaded} window width (ps) | with the paper | runs |",
                  "|---|---|---|---|---|"]
        agreeing, others = [], []
        for name, (small, large) in found:
            wider = large.width_ps > small.width_ps
            (agreeing if wider else others).append(name)
            lines.append(f"| {name} | {_fixed(small.width_ps)} | {_fixed(large.width_ps)} | {_verdict(wider)} | "
                         f"{_run_list((small, large))} |")
        lines += ["", _agreement(agreeing, others, f"The window is wider on {loaded}",
                                         f"The window is not wider on {loaded}")]
    if missing:
        lines += ["", _not_run(missing)]
    return lines


def _falls(values):
    return all(abs(after) < abs(before) for before, after in zip(values, values[1:]))


def distance_lines(buses, curves, bus="ICGx3"):
    lines = [f"A pair of aggressors switches at a growing distance from the victim, with the wires between held "
             f"quiet, in the same direction as the rising victim. The RC ladder couples each wire to its "
             f"neighbours only, so a far pair reaches the victim through the quiet wires between. The paper "
             f"measures a slow fall with distance, the change only halving with two quiet wires between, and "
             f"puts it down to inductive coupling (section IV.B and Fig. 12). That finding needs the "
             f"RLC ladder of the second release and stays open here."]
    found, missing = _matched(curves, (bus,), FAR_CASES)
    if found:
        victim = int(buses[bus]["bus"]["victim"])
        first = found[0][1][0]
        lines += ["", "| distance (wires) | case | skew span (ps) | peak change (ps) | at skew (ps) | "
                  f"window width (ps) | peak against {first.name} | run |", "|---|---|---|---|---|---|---|---|"]
        for name, (curve,) in found:
            distance = min(abs(wire - victim) for wire in curve.active)
            ratio = _fixed(curve.peak[1] / first.peak[1], 3) if first.peak[1] else "none"
            lines.append(f"| {distance} | {name} | {_span(curve)} | {_fixed(curve.peak[1], 2)} | "
                         f"{_skew(curve.peak[0])} | {_fixed(curve.width_ps)} | {ratio} | {curve.run} |")
        peaks = [curve.peak[1] for _, (curve,) in found]
        if len(found) > 1:
            trend = "falls" if _falls(peaks) else "does not fall"
            lines += ["", f"On the RC ladder the peak change {trend} at every step of distance, from "
                          f"{_fixed(peaks[0], 2)} ps on {found[0][0]} to {_fixed(peaks[-1], 2)} ps on "
                          f"{found[-1][0]}."]
        spans = {curve.span_ps for _, (curve,) in found}
        if len(spans) > 1:
            widest = max(spans, key=lambda span: span[1] - span[0])
            short = [name for name, (curve,) in found if curve.span_ps != widest]
            lines += ["", f"Note that {', '.join(short)} does not span {_skew(widest[0])} to "
                          f"{_skew(widest[1])} ps as the others do, so its peak and window are those of its "
                          f"own span."]
    if missing:
        lines += ["", _not_run(missing)]
    return lines


def _at(curve, skew):
    for row in curve.rows:
        if abs(row["skew_ps"] - skew) < 1e-3:
            return row["delay_change_ps"]
    return None


def _count_trend(values):
    if all(value > 0 for value in values):
        sign = "an increase"
    elif all(value < 0 for value in values):
        sign = "a decrease (the victim is faster)"
    else:
        sign = "of both signs"
    growth = "grows" if all(abs(after) > abs(before) for before, after in zip(values, values[1:])) else \
        "does not grow"
    return (f"the change is {sign} at every count run, and its magnitude {growth} with every added aggressor"), \
        sign == "an increase" and growth == "grows"


def count_lines(curves, bus="ICGx3_count"):
    skews = " and ".join(_skew(skew) for skew in COUNT_SKEWS_PS)
    lines = [f"From one to eight aggressors switch in the same direction as the rising victim, nearest first, at "
             f"skews of {skews} ps. The paper measures a delay increase proportional to the count at an aggressor "
             f"timing of 180 ps, where the transitions do not overlap, and puts part of it down to supply noise "
             f"(section IV.A and Fig. 10). Supply noise is not modelled in this testbench."]
    found, missing = _matched(curves, (bus,), COUNT_CASES)
    if found:
        lines += ["", "| active aggressors | case | " + " | ".join(f"change at {_skew(skew)} ps (ps)"
                                                             for skew in COUNT_SKEWS_PS) + " | run |",
                  "|---|---|" + "---|" * len(COUNT_SKEWS_PS) + "---|"]
        for name, (curve,) in found:
            changes = [_at(curve, skew) for skew in COUNT_SKEWS_PS]
            cells = " | ".join("no point" if change is None else _fixed(change, 2) for change in changes)
            lines.append(f"| {len(curve.active)} | {name} | {cells} | {curve.run} |")
        sentences, agreeing = [], []
        trends = {}
        for skew in COUNT_SKEWS_PS:
            values = [_at(curve, skew) for _, (curve,) in found]
            absent = [name for (name, _), value in zip(found, values) if value is None]
            if absent:
                sentences.append(f"{_names(absent)} has no point at {_skew(skew)} ps.")
            values = [value for value in values if value is not None]
            if len(values) > 1:
                trend, agrees = _count_trend(values)
                trends.setdefault(trend, []).append(_skew(skew))
                agreeing.append(agrees)
        sentences += [f"At {_names(skews)} ps {trend}." for trend, skews in trends.items()]
        if agreeing:
            sentences.append("This agrees with the paper in sign and trend." if all(agreeing) else
                             "This does not agree with the paper's increase with the count.")
        if sentences:
            lines += ["", " ".join(sentences)]
    if missing:
        lines += ["", _not_run(missing)]
    return lines


def _wire(record):
    bus = record["bus"]
    return (f"{bus['width_um']:g} um at {bus['spacing_um']:g} um with {bus['coupling_ff_per_um']:.4g} fF/um to "
            f"each neighbour")


def _zero_sentence(curve):
    """Whether a curve of the narrow wire is zero, read at the window threshold."""
    largest = max(abs(row["delay_change_ps"]) for row in curve.rows)
    past = sum(abs(row["delay_change_ps"]) > THRESHOLD_PS for row in curve.rows)
    if largest == 0:
        return f"{curve.label} is zero at every point, so the R16 test of the design review fails."
    if not past:
        return (f"{curve.label} is not zero, but no point lies more than {THRESHOLD_PS:g} ps from zero (largest "
                f"{_fixed(largest, 3)} ps), so it has no susceptible window.")
    return (f"{curve.label} is not zero: the change exceeds {THRESHOLD_PS:g} ps at {past} of {len(curve.rows)} "
            f"points, up to {_fixed(largest, 2)} ps.")


def narrow_lines(buses, curves, default="ICGx3", wide="ICGx3_wide", narrow="ICGx3_narrow"):
    wires = [f"{bus} is {_wire(buses[bus])}" for bus in (default, wide, narrow) if bus in buses]
    text = (f"The narrow wire keeps the wide baseline's centre pitch. The paper finds that narrowing the wires "
            f"decreases the delay change, because their higher resistance damps the inductive noise (section "
            f"IV.B and Fig. 14). The design review's R16 requires the narrow wire's RC curve not to be "
            f"zero.")
    if wires:
        text += f" {'. '.join(wires)}."
    lines = [text]
    found, missing = _matched(curves, (default, wide, narrow), LOAD_CASES)
    if found:
        lines += ["", f"| case | {default} peak change (ps) | {wide} peak change (ps) | {narrow} peak change (ps) | "
                  "narrow against wide, with the paper | runs |", "|---|---|---|---|---|---|"]
        agreeing, others = [], []
        for name, trio in found:
            smaller = abs(trio[2].peak[1]) < abs(trio[1].peak[1])
            (agreeing if smaller else others).append(name)
            lines.append(f"| {name} | " + " | ".join(_fixed(curve.peak[1], 2) for curve in trio) +
                         f" | {_verdict(smaller)} | {_run_list(trio)} |")
        lines += ["", _agreement(agreeing, others, f"The peak change is smaller on {narrow} than on {wide}",
                                         f"The peak change is not smaller on {narrow} than on {wide}")]
    narrow_curves = [curves[(narrow, name)] for name in LOAD_CASES if (narrow, name) in curves]
    if narrow_curves:
        lines += ["", " ".join(_zero_sentence(curve) for curve in narrow_curves)]
    if missing:
        lines += ["", _not_run(missing)]
    return lines


def driver_lines(buses, curves, large="ICGx3", small="ICGx1"):
    drives = [f"{_cell(buses[bus]['victim_driver'])} is paired with {_cell(buses[bus]['aggressor_driver'])} "
              f"aggressor drivers" for bus in (large, small) if bus in buses]
    text = (f"The paper finds that a smaller driver decreases the delay change, because its higher output "
            f"impedance injects less current (section IV.B and Fig. 15).")
    if drives:
        text += f" Here {' and '.join(drives)}."
    lines = [text]
    found, missing = _matched(curves, (large, small), FULL_CASES)
    if found:
        lines += ["", f"| case | {large} peak change (ps) | {small} peak change (ps) | {large} window width (ps) | "
                  f"{small} window width (ps) | with the paper | runs |", "|---|---|---|---|---|---|---|"]
        agreeing, others = [], []
        for name, (strong, weak) in found:
            smaller = abs(weak.peak[1]) < abs(strong.peak[1])
            (agreeing if smaller else others).append(name)
            lines.append(f"| {name} | {_fixed(strong.peak[1], 2)} | {_fixed(weak.peak[1], 2)} | "
                         f"{_fixed(strong.width_ps)} | {_fixed(weak.width_ps)} | {_verdict(smaller)} | "
                         f"{_run_list((strong, weak))} |")
        lines += ["", _agreement(agreeing, others, f"The peak change is smaller on {small} than on {large}",
                                         f"The peak change is not smaller on {small} than on {large}")]
    if missing:
        lines += ["", _not_run(missing)]
    return lines


def auto_step_lines(curves):
    found = [curve for curve in curves.values() if curve.auto_step is not None]
    if not found:
        return ["No case of the work folder was run at the auto step."]
    lines = ["The auto step is half the mean of the rise and fall delays of a kit INVx1 driving one INVx1 input, "
             "measured in ngspice by the run that swept the case.", "",
             "| case | step (ps) | INVx1 rise delay (ps) | INVx1 fall delay (ps) | run |", "|---|---|---|---|---|"]
    for curve in found:
        rise, fall = curve.auto_step
        lines.append(f"| {curve.label} | {curve.step_ps:.3f} | {rise:.3f} | {fall:.3f} | {curve.run} |")
    return lines


def open_lines(curves):
    found = [curve for curve in curves.values() if not curve.closed]
    if not found:
        return ["Every curve closed within 1 ps at both ends."]
    lines = ["A curve that has not closed was cut by its skew range, so its window is that of the range.", "",
             "| case | skew span (ps) | ends | run |", "|---|---|---|---|"]
    for curve in found:
        lines.append(f"| {curve.label} | {_span(curve)} | {curve.note.removeprefix('not closed: ')} | {curve.run} |")
    short = [curve.label for curve in found
             if curve.name in COUNT_CASES and curve.span_ps == COUNT_SKEWS_PS]
    if short:
        lines += ["", f"The active-count cases among them ({', '.join(short)}) span only the two skews of "
                      f"that finding and are not meant to close."]
    example = [curve.label for curve in found if curve.bus == AUTO_BUS and curve.span_ps == EXAMPLE_SKEWS_PS]
    if example:
        lines += ["", f"{', '.join(example)} run the command's own example range at the auto step, which cuts "
                      f"the window, and are not meant to close."]
    return lines


# release log

def read_log(path):
    """The finished sweep runs of a release log, and its count of buses written."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot be read as a release log ({error})", path) from None
    runs, wrote, buses, started = [], [], 0, None
    for number, line in enumerate(lines, 1):
        if FAILED_LINE.match(line):
            raise InputError(f"a command stopped or failed here, so the release's totals are unknown: {line}",
                             path, number)
        if BUS_LINE.fullmatch(line):
            buses += 1
        elif STARTED_LINE.fullmatch(line):
            if started is not None:
                raise InputError(f"a sweep starts here while the one of line {started} has no run line", path,
                                 number)
            started = number
        elif match := WROTE_LINE.fullmatch(line):
            wrote.append(Path(match[2]))
        elif line.startswith("irlpi sweep: run "):
            if match := RUN_LINE.fullmatch(line):
                counts = (int(match[2]) + int(match[4]), int(match[3]) + int(match[5]), int(match[6]))
            elif match := OLD_RUN_LINE.fullmatch(line):
                counts = (int(match[2]), int(match[3]), int(match[4]))
            else:
                raise InputError(f"cannot read the sweep run line: {line}", path, number)
            if started is None:
                raise InputError(f"the sweep run line has no start line before it: {line}", path, number)
            runs.append(LogRun(match[1], *counts, tuple(wrote)))
            wrote, started = [], None
    if started is not None:
        raise InputError(f"the sweep that starts on line {started} has no run line, so the release has not "
                         f"finished", path)
    if not runs:
        raise InputError("holds no 'irlpi sweep: run' line", path)
    return runs, buses


def _case_key(path):
    # the log names absolute paths of WORK/sweep/BUS/CASE.csv, and WORK may since have moved
    return path.parent.name, path.stem


def totals_lines(curves, log_path, runs, buses):
    logged = {run.name for run in runs}
    for curve in curves.values():
        if curve.run not in logged:
            raise InputError(f"has no 'irlpi sweep: run {curve.run}' line, the run of {curve.label}", log_path)
    lines = [f"The totals are the sums of the `irlpi sweep: run` lines of the release log ({log_path}). Each "
             f"line counts the skew points of its sweep with the quiet and settled references, the "
             f"receiver-load measurement and, at the auto step, its inverter runs. The log also holds "
             f"{_count(buses, '`irlpi bus` run')}, which print neither a point count nor a CPU time, so their "
             f"quiet runs and segment refinement are left out.", "",
             "| run | points simulated | points from the cache | ngspice CPU (s) | cases in the report |",
             "|---|---|---|---|---|"]
    lost = []
    for run in runs:
        kept = sum(run.name in curve.ranges for curve in curves.values())
        lines.append(f"| {run.name} | {run.simulated} | {run.cached} | {run.cpu_s} | {kept} |")
        for path in run.wrote:
            curve = curves.get(_case_key(path))
            if curve is None or run.name not in curve.ranges:
                lost.append(f"{run.name} wrote {'/'.join(_case_key(path))}, which "
                            + ("is not in the work folder" if curve is None else f"{curve.run} wrote again"))
    lines.append(f"| total, {len(runs)} runs | {sum(run.simulated for run in runs)} | "
                 f"{sum(run.cached for run in runs)} | {sum(run.cpu_s for run in runs)} | {len(curves)} |")
    if lost:
        lines += ["", "Cases overwritten or missing, whose points count above but whose curves are not in the "
                      "report: " + "; ".join(lost) + "."]
    return lines


def unlogged_lines(curves):
    points = sum(len(curve.rows) for curve in curves.values())
    return [f"No release log was given, so the report gives neither the points simulated nor the ngspice CPU "
            f"time. The {len(curves)} cases hold {points} skew points."]


# report

def _listing(values, unit=""):
    values = [f"{value:g}{unit}" if isinstance(value, float) else f"{value}{unit}" for value in sorted(set(values))]
    return f"{', '.join(values[:-1])} and {values[-1]}" if len(values) > 1 else values[0]


def introduction_lines(command, work, buses, curves):
    runs = {run for curve in curves.values() for run in curve.ranges}
    steps = [step for curve in curves.values() for step in curve.steps_ps]
    victims = [record["bus"]["victim"] for record in buses.values()]
    wires = [record["bus"]["wires"] for record in buses.values()]
    layers = [record["bus"]["layer"] for record in buses.values()]
    return [
        f"Generated by `{command}` from the {len(curves)} cases of {len(runs)} `irlpi sweep` runs on "
        f"{len(buses)} buses in {work}, with {_listing(curve.ngspice for curve in curves.values())} at the "
        f"{_listing(curve.corner for curve in curves.values())} corner. Each case sweeps the skew of the switching "
        f"aggressors on the bus of `irlpi bus`, {_listing(wires)} parallel {_listing(layers)} wires with the "
        f"victim in the middle. The skew is the aggressor inputs' 50 percent crossing "
        f"less the victim clock's, so a positive skew means that the aggressors switch later. Two quiet "
        f"references are run with every case. The quiet run holds every aggressor at its starting level, and "
        f"the delay change at a skew is the victim delay less the quiet run's. The settled run holds the "
        f"switching aggressors at their final level and the others where they start, and the settled change (settled less quiet) is the value that the low "
        f"end of a curve tends to, while the high end tends to zero. The susceptible window runs "
        f"from the first point more than {THRESHOLD_PS:g} ps off the settled change to the last point more than "
        f"{THRESHOLD_PS:g} ps off zero, with both edges interpolated between points. A curve has closed when its "
        f"low end lies within {THRESHOLD_PS:g} ps of the settled change and its high end within {THRESHOLD_PS:g} "
        f"ps of zero. The skew step is {_listing(steps, ' ps')}, and "
        f"ngspice's maximum time step is {MAX_STEP * 1e12:g} ps. Every wire is an RC ladder with its DC "
        f"resistance. The reference paper, {PAPER} (CICC 2006), extracts its resistance and "
        f"inductance at 17 GHz. Those come with the RLC ladder of the second release.",
        "",
        f"Wires are numbered from 0, with the victim at {_listing(victims)}. A case is named by the aggressors' "
        f"direction against the victim and by the victim's edge, and the switching wires are appended when not "
        f"every aggressor switches. Cells are named without their {CELL_SUFFIX} suffix, and every row names "
        f"the run that made it.",
    ]


def main(work, output, log=None):
    command = f"{COMMAND} {work} {output}" + (f" --log {log}" if log is not None else "")
    buses, curves = read_work(work)
    totals = unlogged_lines(curves) if log is None else totals_lines(curves, log, *read_log(log))
    text = [
        "# RC sweeps over aggressor skew",
        "",
        *introduction_lines(command, work, buses, curves),
        "",
        "## Cases",
        "",
        "The peak change is the delay change of largest magnitude, with the skew where it occurs. The last "
        "column but one gives the skews at which the receiver output crossed its threshold more than once, and "
        "the largest glitch peak there. At those skews a glitch pushed the last crossing, and with it the delay, "
        "out. The wire column gives the width at the edge-to-edge spacing.",
        "",
        *case_lines(buses, curves),
        "",
        "## Auto step",
        "",
        *auto_step_lines(curves),
        "",
        "## Findings",
        "",
        "### Receiver load",
        "",
        *load_lines(buses, curves),
        "",
        "### Far aggressors",
        "",
        *distance_lines(buses, curves),
        "",
        "### Active aggressor count",
        "",
        *count_lines(curves),
        "",
        "### Narrow wire",
        "",
        *narrow_lines(buses, curves),
        "",
        "### Small driver",
        "",
        *driver_lines(buses, curves),
        "",
        "### Curves that did not close",
        "",
        *open_lines(curves),
        "",
        "## Release totals",
        "",
        *totals,
        "",
    ]
    Path(output).write_text("\n".join(text), encoding="utf-8")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the RC sweep report of a work folder.")
    parser.add_argument("work", help="work folder of the release, holding bus/ and sweep/")
    parser.add_argument("output", help="report to write")
    parser.add_argument("--log", help="standard error of the release run")
    arguments = parser.parse_args()
    try:
        main(arguments.work, arguments.output, arguments.log)
    except IrlpiError as error:
        raise SystemExit(f"sweep_report: {error}") from None
