import csv
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from irlpi import __version__
from irlpi.bus.deck import Switching, bus_circuit, bus_sweep, ramp, victim_figures, victim_point, CLOCK_SLEW
from irlpi.bus.geometry import build_bus
from irlpi.bus.domain import checked_record
from irlpi.bus.ladder import ladder_subcircuit
from irlpi.bus.record import json_object, load_record, plain_name
from irlpi.bus.run import LOAD_CELL, BusRun
from irlpi.bus.step import aggressor_step
from irlpi.char.circuit import OPPOSITE
from irlpi.errors import InputError, IrlpiError
from irlpi.spice.workfolder import new_run_name
from irlpi.sweep.curve import not_closed_note, skew_list, summarize

DIRECTIONS = ("same", "opposite")
EDGES = ("rise", "fall")
# the victim clock moves later by the sweep's lowest skew, rounded up to this grid
LEAD_GRID = 50e-12
# on the default ICGx3 net a 1 ps maximum step moved the delay change by at most 0.14 ps, for about four
# times the CPU (reference manual, Sweep, Runs)
MAX_STEP = 5e-12
# quiet and settled runs lead each case sweep
REFERENCES = 2
RECORD_KEYS = ("run", "corner", "bus", "victim_driver", "aggressor_driver", "receiver", "receiver_load_inputs",
               "segments")
LADDER = "rc"
COLUMNS = ("skew_ps", "delay_ps", "delay_change_ps", "near_delay_ps", "near_slew_ps", "far_delay_ps",
           "far_slew_ps", "crossings", "glitch_peak_mv", "disturbance_mv", "lead_ps", "run", "ladder", "bus_digest")
# figures that a skew already in a case file must give again
FIGURES = COLUMNS[1:10]
TEXT_COLUMNS = ("run", "ladder", "bus_digest")
# quiet and settled figures that a case record keeps for each lead, in ps
TIME_FIGURES = ("delay", "near_delay", "near_slew", "far_delay", "far_slew")
TIMES = tuple(f"{key}_ps" for key in TIME_FIGURES)
# the header of case files written before rows carried their bus record's digest
UNDIGESTED = COLUMNS[:10] + ("run",)
# case files of another bus record or ladder are moved here, into a folder named by both
SUPERSEDED = "superseded"
NO_DIGEST = "no_digest"


@dataclass(frozen=True)
class Case:
    direction: str
    # victim wire edge
    edge: str
    # switching aggressor wires; None switches every one
    active: tuple = None

    @property
    def aggressor_edge(self):
        return self.edge if self.direction == "same" else OPPOSITE[self.edge]

    @property
    def name(self):
        name = f"{self.direction}_{self.edge}"
        if self.active is not None:
            name += "_active_" + "_".join(str(wire) for wire in self.active)
        return name


def read_bus_record(work, name=None, study=None):
    """The bus.json that --bus names, or else the one whose run is the latest in WORK/bus.

    With a study, the record is refused unless its bus lies in the study domain.
    """
    folder = Path(work) / "bus"
    if name is not None:
        if not plain_name(name):
            raise IrlpiError(f"--bus {name}: give the name of one bus folder in {folder}, not a path")
        path = folder / name / "bus.json"
        if not path.is_file():
            raise IrlpiError(f"--bus {name}: {path} does not exist; irlpi bus --name {name} writes it")
        return path, _load_record(path, study)
    paths = sorted(folder.glob("*/bus.json")) if folder.is_dir() else []
    if not paths:
        raise IrlpiError(f"{folder} holds no bus; run irlpi bus first, or give --bus NAME")
    records = [(path, _load_record(path)) for path in paths]
    latest = max(record["run"] for _, record in records)
    found = [(path, record) for path, record in records if record["run"] == latest]
    if len(found) > 1:
        names = ", ".join(path.parent.name for path, _ in found)
        raise IrlpiError(f"buses {names} were written by runs of the same second; give --bus NAME")
    path, record = found[0]
    return path, checked_record(record, path, study)


def _load_record(path, study=None):
    return checked_record(load_record(path, RECORD_KEYS), path, study)


def rebuilt_bus(kit, record, path, cache_folder=None):
    """The bus of a record, built again from the kit and refused if any figure differs from the record's."""
    stored = record["bus"]
    try:
        bus = build_bus(kit, stored["layer"], stored["length_um"], stored["width_um"], stored["spacing_um"],
                        stored["wires"] - 1, None, stored["context"], cache_folder)
    except (KeyError, TypeError) as error:
        raise InputError(f"bus record has a missing or garbled bus entry ({error})", path) from None
    except IrlpiError as error:
        raise InputError(f"bus record's bus entry cannot be built again ({error})", path) from None
    for key, value in bus.to_json().items():
        if not _same(value, stored.get(key)):
            raise InputError(f"bus.{key} is {stored.get(key)!r} in the record, but the kit now gives {value!r}; "
                             f"run irlpi bus again", path)
    return bus


def _same(value, stored):
    if isinstance(value, dict):
        return isinstance(stored, dict) and value.keys() == stored.keys() and all(
            _same(value[key], stored[key]) for key in value)
    if isinstance(value, float):
        return isinstance(stored, (int, float)) and math.isclose(value, stored, rel_tol=1e-9, abs_tol=1e-15)
    return value == stored


def lead_for(corner, low):
    """How much later than START the victim clock starts, so that the lowest skew's aggressors start after it."""
    longest = max(ramp(corner, CLOCK_SLEW, edge) for edge in EDGES)
    needed = max(0.0, -low + longest)
    return math.ceil(needed / LEAD_GRID - 1e-9) * LEAD_GRID


def _lead_seconds(lead_ps):
    # the same multiple of the grid as lead_for gives, so that the deck text is the same
    return round(lead_ps * 1e-12 / LEAD_GRID) * LEAD_GRID


def case_sweep(run, bus, segments, case, skews, lead, run_name, kept=None):
    """One circuit for the case: its quiet and settled references first, then a point for each skew.

    kept maps skews in ps that a case file already holds to the lead they were run with, and those points
    are run as they were. Every other skew takes lead. A kept lead other than lead has references of its
    own after the skews.
    """
    kept = kept or {}
    corner = run.corner
    victim = run.victim.cell
    load = run.receiver_loads * run.load_input
    ladder = ladder_subcircuit(bus, segments)
    text = bus_circuit(corner, bus, segments, ladder, run.victim, run.aggressor, run.receiver, case.active)

    # quiet references: the switching aggressors held where they start, and where they end; the
    # others stay where they start
    start_level = 1 if case.aggressor_edge == "rise" else 0
    still = None if case.active is None else start_level

    def references(at):
        return [_at_lead(victim_point(corner, bus, victim, case.edge, load, MAX_STEP, at, ramp_level=level,
                                      value=(case.name, reference), still_level=still), at)
                for reference, level in (("quiet", start_level), ("settled", 1 - start_level))]

    points = references(lead)
    for skew in skews:
        value = round(skew * 1e12, 3)
        at = kept.get(value, lead)
        switching = Switching(run.aggressor.cell, case.aggressor_edge, skew)
        points.append(_at_lead(victim_point(corner, bus, victim, case.edge, load, MAX_STEP, at, switching,
                                            value=(case.name, value), still_level=still), at))
    for at in sorted(set(kept.values()) - {lead}):
        points += references(at)
    sweep = bus_sweep(f"{run_name} {case.name}", text, points, bus, victim.clock)
    sweep.run = run_name
    return sweep


def _at_lead(point, lead):
    point.extra["lead"] = lead
    return point


def case_results(run, sweep):
    """The quiet and settled figures of a finished case sweep by lead, and its rows.

    Each skew's delay change is taken against the quiet run of its own lead.
    """
    header = run.corner.header
    references = {}
    measured = []
    for index, point in enumerate(sweep.points):
        figures = victim_figures(sweep.results[index], point, run.corner.vdd, header.slew_derate,
                                 f"{sweep.label} point {point.value}")
        lead = point.extra["lead"]
        if point.value[1] in ("quiet", "settled"):
            references.setdefault(lead, {})[point.value[1]] = figures
        else:
            measured.append((index, point, figures))

    rows = []
    for index, point, figures in measured:
        lead = point.extra["lead"]
        glitch = figures["glitch_peak"]
        rows.append({
            "skew_ps": point.value[1],
            "delay_ps": figures["delay"] * 1e12,
            "delay_change_ps": (figures["delay"] - references[lead]["quiet"]["delay"]) * 1e12,
            "near_delay_ps": figures["near_delay"] * 1e12,
            "near_slew_ps": figures["near_slew"] * 1e12,
            "far_delay_ps": figures["far_delay"] * 1e12,
            "far_slew_ps": figures["far_slew"] * 1e12,
            "crossings": figures["crossings"],
            "glitch_peak_mv": "" if glitch is None else glitch * 1e3,
            "disturbance_mv": figures["disturbance"] * 1e3,
            "lead_ps": lead * 1e12,
            "run": sweep.origins[index],
        })
    return {lead: (pair["quiet"], pair["settled"]) for lead, pair in references.items()}, rows


def case_rows(run, sweep):
    """The quiet and settled figures of the sweep's own lead, and the rows of a finished case sweep."""
    references, rows = case_results(run, sweep)
    quiet, settled = references[sweep.points[0].extra["lead"]]
    return quiet, settled, rows


def _cell(value):
    if isinstance(value, float):
        return f"{value:.6g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.4g}"
    return str(value)


def _grid(value):
    # skews and leads lie on the 1 fs grid, which 6 significant digits do not always hold
    return f"{round(value, 3) + 0.0:.15g}"


def row_text(row, digest):
    """A row as the case CSV holds it."""
    text = {column: _cell(row[column]) for column in FIGURES}
    text.update(skew_ps=_grid(row["skew_ps"]), lead_ps=_grid(row["lead_ps"]), run=row["run"], ladder=LADDER,
                bus_digest=digest)
    return text


def _times(figures):
    return {f"{key}_ps": figures[key] * 1e12 for key in TIME_FIGURES}


def summary_record(summary):
    def pair(item):
        return {"skew_ps": item[0] * 1e12, "delay_change_ps": item[1] * 1e12}

    return {
        "greatest": pair(summary.greatest),
        "least": pair(summary.least),
        "peak": pair(summary.peak),
        "window_ps": None if summary.window is None else [edge * 1e12 for edge in summary.window],
        "window_width_ps": summary.width * 1e12,
        "ends_ps": [end * 1e12 for end in summary.ends],
        "settled_change_ps": summary.settled * 1e12,
        "closed": summary.closed,
    }


# case files

@dataclass
class CaseFile:
    """A case CSV as written, its rows by skew in ps, and the record beside it.

    A file written before rows carried their bus record's digest has neither digest nor ladder, and its
    rows and record are not read.
    """
    path: Path
    rows: dict
    record: dict
    digest: str | None
    ladder: str | None

    @property
    def references(self):
        return {round(entry["lead_ps"], 3): entry for entry in self.record["references"]}

    def leads(self):
        return {round(float(row["lead_ps"]), 3) for row in self.rows.values()}


def _finite(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def read_case_file(path):
    """The case CSV at path with its record, every row checked; refused with the file and line named."""
    record_path = path.with_suffix(".json")
    try:
        stream = open(path, newline="", encoding="utf-8")
    except OSError as error:
        raise InputError(f"cannot be read ({error.strerror})", path) from None
    rows = {}
    with stream:
        reader = csv.DictReader(stream)
        header = tuple(reader.fieldnames or ())
        if header == UNDIGESTED:
            return CaseFile(path, {}, {}, None, None)
        if header != COLUMNS:
            raise InputError(f"header is not {','.join(COLUMNS)}", path, 1)
        for row in reader:
            line = reader.line_num
            if None in row or None in row.values():
                raise InputError(f"does not have the {len(COLUMNS)} fields of the header", path, line)
            for column, value in row.items():
                if column in TEXT_COLUMNS:
                    if not value:
                        raise InputError(f"has no {column}", path, line)
                elif _finite(value) is None and not (column == "glitch_peak_mv" and value == ""):
                    raise InputError(f"{column} is {value!r}, not a finite number", path, line)
            skew = round(float(row["skew_ps"]), 3)
            if skew in rows:
                raise InputError(f"holds skew {_grid(skew)} ps twice", path, line)
            rows[skew] = row
    if not rows:
        raise InputError("holds no rows", path)
    marks = {(row["bus_digest"], row["ladder"]) for row in rows.values()}
    if len(marks) > 1:
        raise InputError("holds rows of more than one bus digest or ladder, which irlpi sweep never writes", path)
    digest, ladder = marks.pop()
    found = CaseFile(path, rows, _case_record_file(record_path, digest, ladder, len(rows)), digest, ladder)
    missing = sorted(found.leads() - set(found.references))
    if missing:
        raise InputError(f"references hold no quiet and settled runs at lead {_grid(missing[0])} ps, which rows "
                         f"of {path.name} were run with", record_path)
    return found


def case_json(path):
    """The case record beside a case's CSV, refused when missing or garbled."""
    if not path.is_file():
        raise InputError(f"is missing; irlpi sweep writes it beside {path.stem}.csv", path)
    return json_object(path, "case record")


def _case_record_file(path, digest, ladder, points):
    record = case_json(path)
    for key, value in (("bus_digest", digest), ("ladder", ladder), ("points", points)):
        if record.get(key) != value:
            raise InputError(f"{key} is {record.get(key)!r}, but its CSV gives {value!r}", path)
    references = record.get("references")
    if not isinstance(references, list) or not all(_reference(entry) for entry in references):
        raise InputError("references is not a list of quiet and settled figures by lead_ps", path)
    if not isinstance(record.get("ranges"), list):
        raise InputError("ranges is not a list", path)
    return record


def _reference(entry):
    def number(value):
        return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)

    return isinstance(entry, dict) and number(entry.get("lead_ps")) and all(
        isinstance(entry.get(kind), dict) and entry[kind].keys() == set(TIMES)
        and all(map(number, entry[kind].values())) for kind in ("quiet", "settled"))


def superseded_path(found):
    """Where a case file of another bus record or ladder, or of none, is moved."""
    name = NO_DIGEST if found.digest is None else f"{found.ladder}_{found.digest[:12]}"
    return found.path.parent / SUPERSEDED / name / found.path.name


def _origin(found):
    if found.digest is None:
        return "rows without a bus record digest, written before rows carried one"
    return f"rows of bus record digest {found.digest[:12]} ({found.ladder})"


@dataclass
class CasePlan:
    """A case, the file that its points are added to, and the one that it moves aside."""
    case: Case
    path: Path
    found: CaseFile | None = None
    replaced: CaseFile | None = None

    @property
    def moved_to(self):
        return None if self.replaced is None else superseded_path(self.replaced)


def plan_case(folder, case, digest):
    """The case's file in folder: added to when its rows carry digest and this ladder, else moved aside."""
    path = folder / f"{case.name}.csv"
    if not path.is_file():
        return CasePlan(case, path)
    found = read_case_file(path)
    if (found.digest, found.ladder) == (digest, LADDER):
        return CasePlan(case, path, found)
    target = superseded_path(found)
    for taken in (target, target.with_suffix(".json")):
        if taken.exists():
            raise IrlpiError(f"{path} holds {_origin(found)}, so it would be moved to {target.parent}, but {taken} "
                             f"is already there; move one of them")
    return CasePlan(case, path, replaced=found)


def case_leads(corner, plan, skews):
    """The lead of the skews that the file does not hold, and the lead of each skew that it holds."""
    rows = plan.found.rows if plan.found else {}
    kept = {}
    new = []
    for skew in skews:
        value = round(skew * 1e12, 3)
        if value in rows:
            kept[value] = _lead_seconds(float(rows[value]["lead_ps"]))
        else:
            new.append(skew)
    held = sorted(_lead_seconds(lead) for lead in plan.found.leads()) if plan.found else []
    needed = lead_for(corner, new[0]) if new else 0.0
    # a lead that the file already uses spares references of a new one
    lead = next((value for value in held if value >= needed - 1e-18), needed)
    return lead, kept


def merge_case(plan, references, rows, digest):
    """The file's rows with the sweep's new skews added, and the references of every lead.

    A skew that the file holds must give the same text in every figure and its lead; a lead whose quiet and
    settled runs the file holds must give the same figures.
    """
    found = plan.found
    merged = dict(found.rows) if found else {}
    held = found.references if found else {}
    misses = []
    agreed = 0
    for row in rows:
        text = row_text(row, digest)
        old = merged.get(row["skew_ps"])
        if old is None:
            merged[row["skew_ps"]] = text
            continue
        differing = [f"{column} {old[column]} in the file, {text[column]} now" for column in FIGURES + ("lead_ps",)
                     if old[column] != text[column]]
        if differing:
            misses.append(f"skew {text['skew_ps']} ps: " + ", ".join(differing))
        agreed += 1

    kept = dict(held)
    for lead, (quiet, settled) in references.items():
        lead_ps = round(lead * 1e12, 3)
        entry = {"lead_ps": lead_ps, "quiet": _times(quiet), "settled": _times(settled)}
        old = held.get(lead_ps)
        if old is None:
            kept[lead_ps] = entry
        elif (old["quiet"], old["settled"]) != (entry["quiet"], entry["settled"]):
            misses.append(f"the quiet and settled runs at lead {_grid(lead_ps)} ps give other figures than the "
                          f"file's record")
    if misses:
        raise IrlpiError(f"case {plan.case.name}: {plan.path} does not agree with this sweep: "
                           + "; ".join(misses[:5]) + (" ..." if len(misses) > 5 else "")
                           + "; no file was changed, and the points stay in the cache")
    ordered = [merged[skew] for skew in sorted(merged)]
    return ordered, [kept[lead] for lead in sorted(kept)], agreed


def _curve(rows, references):
    """Summary of the merged rows, settling at the settled change of the lowest skew's lead."""
    skews = [float(row["skew_ps"]) * 1e-12 for row in rows]
    changes = [float(row["delay_change_ps"]) * 1e-12 for row in rows]
    lowest = next(entry for entry in references if entry["lead_ps"] == round(float(rows[0]["lead_ps"]), 3))
    settled = (lowest["settled"]["delay_ps"] - lowest["quiet"]["delay_ps"]) * 1e-12
    return summarize(skews, changes, settled=settled), lowest


def case_record(shared, plan, rows, references, this_range):
    """The JSON record of a case file after this sweep."""
    summary, lowest = _curve(rows, references)
    found = plan.found
    case = plan.case
    record = dict(shared)
    supersedes = found.record.get("supersedes") if found else None
    if plan.replaced is not None:
        supersedes = str(plan.moved_to.relative_to(plan.path.parent))
    record.update({
        "case": {"direction": case.direction, "victim_edge": case.edge, "aggressor_edge": case.aggressor_edge,
                 "active": list(case.active) if case.active is not None else "all"},
        "points": len(rows),
        "skew_ps": [float(rows[0]["skew_ps"]), float(rows[-1]["skew_ps"])],
        "runs": sorted({row["run"] for row in rows}),
        "ranges": (found.record["ranges"] if found else []) + [this_range],
        "references": references,
        "quiet": lowest["quiet"],
        "settled": lowest["settled"],
        "summary": summary_record(summary),
        "not_closed": not_closed_note(summary),
        "supersedes": supersedes,
    })
    return record, summary


def write_case(plan, rows, record):
    """Write the case's CSV and record, moving a file of another bus record or ladder aside first."""
    plan.path.parent.mkdir(parents=True, exist_ok=True)
    csv_part = plan.path.with_suffix(".csv.part")
    json_part = plan.path.with_suffix(".json.part")
    with open(csv_part, "w", newline="", encoding="utf-8") as stream:
        writer = csv.DictWriter(stream, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    json_part.write_text(json.dumps(record, indent=2, sort_keys=True) + "\n", encoding="utf-8")

    if plan.replaced is not None:
        target = plan.moved_to
        target.parent.mkdir(parents=True, exist_ok=True)
        plan.path.replace(target)
        if plan.path.with_suffix(".json").is_file():
            plan.path.with_suffix(".json").replace(target.with_suffix(".json"))
    csv_part.replace(plan.path)
    json_part.replace(plan.path.with_suffix(".json"))


# command

def _skew_step(options, run, corner_name, name):
    """The step in seconds, and the inverter delays behind it when it is the auto step."""
    if options.step != "auto":
        return options.step, None
    measured = aggressor_step(run.corner, run.engine, run.parts[LOAD_CELL])
    print(f"irlpi sweep: auto step {measured.step * 1e12:.3f} ps, half the mean INVx1 delay into one INVx1 "
          f"({measured.rise_delay * 1e12:.3f} ps rise, {measured.fall_delay * 1e12:.3f} ps fall) "
          f"at {corner_name}, run {name}", file=sys.stderr)
    return measured.step, measured


def bus_digest(record, path):
    """The digest that a bus record carries; a record without one is refused."""
    digest = record.get("digest")
    if not isinstance(digest, str) or len(digest) != 64 or any(letter not in "0123456789abcdef" for letter in digest):
        raise InputError(f"bus record has no digest (a SHA-256 in hex) but {digest!r}, so sweep rows cannot be "
                         f"tied to it; run irlpi bus again", path)
    return digest


@dataclass
class SweepRun:
    """A finished irlpi sweep: its run, each case with its file and summary, and the points of its cases."""
    name: str
    written: list
    engine: object
    points: object


def _count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def run_line(result):
    """The closing line: the cases' points apart from the runs of the receiver load and the auto step."""
    points, engine = result.points, result.engine
    return (f"irlpi sweep: run {result.name}, {_count(points.simulated, 'sweep point')} simulated and "
            f"{points.cached} read from the cache, {_count(engine.runs - points.simulated, 'other run')} simulated "
            f"and {engine.cached - points.cached} read from the cache, {engine.cpu_seconds():.0f} s of ngspice CPU")


def sweep_cases(kit, corner_name, work, jobs, options, command):
    """Run every case of the options on their bus and add its points to the case's file.

    options carry the bus record with its path and the bus rebuilt from it. Every case file is read, and
    refused if need be, before the first run, and none is written unless every case agrees with its file.
    """
    path, record, bus = options.bus_path, options.bus_record, options.bus
    digest = bus_digest(record, path)
    folder = Path(work) / "sweep" / path.parent.name
    cases = [Case(direction, edge, options.active) for direction in options.directions for edge in options.edges]
    plans = [plan_case(folder, case, digest) for case in cases]

    run = BusRun(kit, corner_name, work, jobs, record["victim_driver"], record["aggressor_driver"],
                 record["receiver"], record["receiver_load_inputs"])
    name = new_run_name(work, f"sweep-{corner_name}")
    step, measured = _skew_step(options, run, corner_name, name)
    skews = skew_list(options.skew[0], options.skew[1], step)

    # one circuit for each case, all run together
    leads = [case_leads(run.corner, plan, skews) for plan in plans]
    sweeps = [case_sweep(run, bus, record["segments"], plan.case, skews, lead, name, kept)
              for plan, (lead, kept) in zip(plans, leads)]
    asked = sum(len(sweep.points) for sweep in sweeps)
    print(f"irlpi sweep: {len(cases)} case(s) of {len(skews)} skews on bus {path.parent.name}, {asked} points "
          f"with the quiet references", file=sys.stderr)
    points = run.engine.run(sweeps)

    shared = {
        "generated_by": f"irlpi {__version__}: {command}", "run": name, "bus": path.parent.name,
        "bus_run": record["run"], "bus_digest": digest, "ladder": LADDER, "corner": corner_name,
        "ngspice": run.engine.version, "victim_driver": record["victim_driver"],
        "aggressor_driver": record["aggressor_driver"], "receiver_load_inputs": record["receiver_load_inputs"],
        "segments": record["segments"],
    }
    finished = []
    for plan, sweep, (lead, _) in zip(plans, sweeps, leads):
        references, rows = case_results(run, sweep)
        merged, kept, agreed = merge_case(plan, references, rows, digest)
        this_range = {
            "run": name, "generated_by": shared["generated_by"], "ngspice": run.engine.version,
            "skew_ps": [skews[0] * 1e12, skews[-1] * 1e12], "step_ps": step * 1e12,
            "lead_ps": round(lead * 1e12, 3),
            "auto_step": None if measured is None else {
                "rise_delay_ps": measured.rise_delay * 1e12, "fall_delay_ps": measured.fall_delay * 1e12},
            "points": len(skews), "added": len(skews) - agreed, "agreed": agreed,
        }
        case_json, summary = case_record(shared, plan, merged, kept, this_range)
        finished.append((plan, merged, case_json, summary, agreed))

    written = []
    for plan, merged, case_json, summary, agreed in finished:
        write_case(plan, merged, case_json)
        if plan.replaced is not None:
            print(f"irlpi sweep: {plan.case.name}: {plan.path.name} held {_origin(plan.replaced)}, not of "
                  f"{digest[:12]} ({LADDER}); moved it to {plan.moved_to} and started a new file", file=sys.stderr)
        elif plan.found is not None:
            print(f"irlpi sweep: {plan.case.name}: {agreed} of {len(skews)} skews were in {plan.path.name} and "
                  f"agree; the file now holds {len(merged)} points", file=sys.stderr)
        written.append((plan.case, plan.path, summary))
    return SweepRun(name, written, run.engine, points)
