import csv
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from irlpi import __version__
from irlpi.bus.deck import Switching, bus_circuit, bus_sweep, ramp, victim_figures, victim_point, CLOCK_SLEW
from irlpi.bus.geometry import build_bus
from irlpi.bus.ladder import ladder_subcircuit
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
# on the default net a 1 ps maximum step moved the delay change by at most 0.15 ps
# at five skews from -150 to 250 ps, for 3.5 times the CPU
MAX_STEP = 5e-12
# quiet and settled runs lead each case sweep
REFERENCES = 2
RECORD_KEYS = ("run", "corner", "bus", "victim_driver", "aggressor_driver", "receiver", "receiver_load_inputs",
               "segments")
COLUMNS = ("skew_ps", "delay_ps", "delay_change_ps", "near_delay_ps", "near_slew_ps", "far_delay_ps",
           "far_slew_ps", "crossings", "glitch_peak_mv", "disturbance_mv", "run")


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


def read_bus_record(work, name=None):
    """The bus.json that --bus names, or else the one whose run is the latest in WORK/bus."""
    folder = Path(work) / "bus"
    if name is not None:
        path = folder / name / "bus.json"
        if not path.is_file():
            raise IrlpiError(f"--bus {name}: {path} does not exist; irlpi bus --name {name} writes it")
        return path, _load_record(path)
    paths = sorted(folder.glob("*/bus.json")) if folder.is_dir() else []
    if not paths:
        raise IrlpiError(f"{folder} holds no bus; run irlpi bus first, or give --bus NAME")
    records = [(path, _load_record(path)) for path in paths]
    latest = max(record["run"] for _, record in records)
    found = [(path, record) for path, record in records if record["run"] == latest]
    if len(found) > 1:
        names = ", ".join(path.parent.name for path, _ in found)
        raise IrlpiError(f"buses {names} were written by runs of the same second; give --bus NAME")
    return found[0]


def load_record(path, keys):
    """A bus record as a dict, refused when it is not JSON, not an object or short of one of keys."""
    try:
        record = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise InputError(f"cannot be read as a bus record ({error})", path) from None
    if not isinstance(record, dict):
        raise InputError("is not a bus record (a JSON object)", path)
    missing = [key for key in keys if key not in record]
    if missing:
        raise InputError(f"bus record has no {', '.join(missing)}", path)
    return record


def _load_record(path):
    record = load_record(path, RECORD_KEYS)
    if not isinstance(record["run"], str) or not isinstance(record["bus"], dict):
        raise InputError("bus record has a garbled run or bus entry", path)
    return record


def rebuilt_bus(kit, record, path, cache_folder=None):
    """The bus of a record, built again from the kit and refused if any figure differs from the record's."""
    stored = record["bus"]
    try:
        bus = build_bus(kit, stored["layer"], stored["length_um"], stored["width_um"], stored["spacing_um"],
                        stored["wires"] - 1, None, stored["context"], cache_folder)
    except (KeyError, TypeError) as error:
        raise InputError(f"bus record has a missing or garbled bus entry ({error})", path) from None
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


def case_sweep(run, bus, segments, case, skews, lead, label):
    """One circuit for the case: its quiet and settled references first, then a point for each skew."""
    corner = run.corner
    victim = run.victim.cell
    load = run.receiver_loads * run.load_input
    ladder = ladder_subcircuit(bus, segments)
    text = bus_circuit(corner, bus, segments, ladder, run.victim, run.aggressor, run.receiver, case.active)

    # quiet references: the switching aggressors held where they start, and where they end; the
    # others stay where they start
    start_level = 1 if case.aggressor_edge == "rise" else 0
    still = None if case.active is None else start_level
    points = [victim_point(corner, bus, victim, case.edge, load, MAX_STEP, lead, ramp_level=level,
                           value=(case.name, reference), still_level=still)
              for reference, level in (("quiet", start_level), ("settled", 1 - start_level))]
    for skew in skews:
        switching = Switching(run.aggressor.cell, case.aggressor_edge, skew)
        points.append(victim_point(corner, bus, victim, case.edge, load, MAX_STEP, lead, switching,
                                   value=(case.name, round(skew * 1e12, 3)), still_level=still))
    sweep = bus_sweep(f"{label} {case.name}", text, points, bus, victim.clock)
    sweep.run = label.split()[0]
    return sweep


def case_rows(run, sweep):
    """CSV rows of a finished case sweep, each skew against the quiet reference."""
    header = run.corner.header
    measured = [victim_figures(sweep.results[index], point, run.corner.vdd, header.slew_derate,
                               f"{sweep.label} point {point.value}")
                for index, point in enumerate(sweep.points)]
    quiet, settled = measured[:REFERENCES]
    rows = []
    for index, (point, figures) in enumerate(zip(sweep.points[REFERENCES:], measured[REFERENCES:]), REFERENCES):
        glitch = figures["glitch_peak"]
        rows.append({
            "skew_ps": point.value[1],
            "delay_ps": figures["delay"] * 1e12,
            "delay_change_ps": (figures["delay"] - quiet["delay"]) * 1e12,
            "near_delay_ps": figures["near_delay"] * 1e12,
            "near_slew_ps": figures["near_slew"] * 1e12,
            "far_delay_ps": figures["far_delay"] * 1e12,
            "far_slew_ps": figures["far_slew"] * 1e12,
            "crossings": figures["crossings"],
            "glitch_peak_mv": "" if glitch is None else glitch * 1e3,
            "disturbance_mv": figures["disturbance"] * 1e3,
            "run": sweep.origins[index],
        })
    return quiet, settled, rows


def write_case(folder, case, rows, record):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{case.name}.csv"
    temporary = path.with_suffix(".csv.part")
    with open(temporary, "w", newline="", encoding="utf-8") as stream:
        writer = csv.DictWriter(stream, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: _cell(value) for key, value in row.items()})
    temporary.replace(path)
    (folder / f"{case.name}.json").write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")
    return path


def _cell(value):
    if isinstance(value, float):
        return f"{value:.6g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.4g}"
    return value


def _times(figures):
    return {f"{key}_ps": figures[key] * 1e12 for key in ("delay", "near_delay", "near_slew", "far_delay", "far_slew")}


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


def _skew_step(options, run, corner_name, name):
    """The step in seconds, and the inverter delays behind it when it is the auto step."""
    if options.step != "auto":
        return options.step, None
    measured = aggressor_step(run.corner, run.engine, run.parts[LOAD_CELL])
    print(f"irlpi sweep: auto step {measured.step * 1e12:.3f} ps, half the mean INVx1 delay into one INVx1 "
          f"({measured.rise_delay * 1e12:.3f} ps rise, {measured.fall_delay * 1e12:.3f} ps fall) "
          f"at {corner_name}, run {name}", file=sys.stderr)
    return measured.step, measured


def _case_record(shared, case, sweep, run, skews):
    quiet, settled, rows = case_rows(run, sweep)
    summary = summarize(skews, [row["delay_change_ps"] * 1e-12 for row in rows],
                        settled=settled["delay"] - quiet["delay"])
    record = dict(shared)
    record.update({
        "case": {"direction": case.direction, "victim_edge": case.edge, "aggressor_edge": case.aggressor_edge,
                 "active": list(case.active) if case.active is not None else "all"},
        "points": len(rows),
        "quiet": _times(quiet),
        "settled": _times(settled),
        "summary": summary_record(summary),
        "not_closed": not_closed_note(summary),
    })
    return rows, record, summary


def sweep_cases(kit, corner_name, work, jobs, options, command):
    """Run every case of the options on their bus and write one CSV for each.

    options carry the bus record with its path and the bus rebuilt from it.
    """
    path, record, bus = options.bus_path, options.bus_record, options.bus
    run = BusRun(kit, corner_name, work, jobs, record["victim_driver"], record["aggressor_driver"],
                 record["receiver"], record["receiver_load_inputs"])
    name = new_run_name(work, f"sweep-{corner_name}")
    step, measured = _skew_step(options, run, corner_name, name)
    skews = skew_list(options.skew[0], options.skew[1], step)
    lead = lead_for(run.corner, skews[0])

    # one circuit for each case, all run together
    cases = [Case(direction, edge, options.active) for direction in options.directions for edge in options.edges]
    sweeps = [case_sweep(run, bus, record["segments"], case, skews, lead, name) for case in cases]
    asked = sum(len(sweep.points) for sweep in sweeps)
    print(f"irlpi sweep: {len(cases)} case(s) of {len(skews)} skews on bus {path.parent.name}, {asked} points "
          f"with the quiet references", file=sys.stderr)
    run.engine.run(sweeps)

    shared = {
        "generated_by": f"irlpi {__version__}: {command}", "run": name, "bus": path.parent.name,
        "bus_run": record["run"], "corner": corner_name, "ngspice": run.engine.version,
        "victim_driver": record["victim_driver"], "aggressor_driver": record["aggressor_driver"],
        "receiver_load_inputs": record["receiver_load_inputs"], "segments": record["segments"],
        "skew_ps": [skews[0] * 1e12, skews[-1] * 1e12], "step_ps": step * 1e12, "lead_ps": lead * 1e12,
        "auto_step": None if measured is None else {
            "rise_delay_ps": measured.rise_delay * 1e12, "fall_delay_ps": measured.fall_delay * 1e12},
    }
    folder = Path(work) / "sweep" / path.parent.name
    written = []
    for case, sweep in zip(cases, sweeps):
        rows, case_record, summary = _case_record(shared, case, sweep, run, skews)
        written.append((case, write_case(folder, case, rows, case_record), summary))
    return name, written, run.engine
