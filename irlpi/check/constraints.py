import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from irlpi.char.cells import Condition, load_cells, select, when
from irlpi.char.circuit import Corner
from irlpi.char.constraint import Planner, run_searches, take_states
from irlpi.char.delay import window, worst
from irlpi.char.pins import CHARGE_STEP, PIN_LOAD
from irlpi.char.run import EDGE_NAMES
from irlpi.check import write_csv
from irlpi.check.energy import arc_sequence, pin_sequence, sequence_sweep, window_energies
from irlpi.errors import InputError, IrlpiError
from irlpi.kit.liberty_header import read_header
from irlpi.kit.netlist import read_subcircuits, write_prepared
from irlpi.liberty.reader import read_library
from irlpi.project import project_path
from irlpi.spice.runner import Engine
from irlpi.spice.workfolder import new_run_name

# checked points in library units, each off the grid in every axis: interval midpoints of the
# kit's slew index (5 to 320 ps) and of the load index, and on the full list also points a quarter
# and three quarters into an interval of the slew index in log (5.95 and 8.41 ps between 5 and
# 10, 23.8 between 20 and 40, 47.6 between 40 and 80, 190 and 269 between 160 and 320)
# an arc whose power table reaches past the kit's slew index (the bus inverters) is also checked at
# "wide" points, midpoints of the doubled slew and load intervals 640 to 1280 ps by 23.04 to 46.08 fF
# and 2560 to 5120 ps by 92.16 to 184.32 fF, where the far ends of the long nets lie
WIDE_ARC = ((960.0, 34.56), (3840.0, 138.24))
POINTS = {
    "short": {
        "constraint": ((7.5, 240.0), (240.0, 7.5)),
        "pulse": (7.5, 240.0),
        "arc": ((30.0, 4.32),),
        "wide": WIDE_ARC,
        "pin": (240.0,),
    },
    "full": {
        "constraint": ((7.5, 7.5), (7.5, 240.0), (240.0, 7.5), (240.0, 240.0), (30.0, 120.0), (120.0, 30.0),
                       (5.95, 5.95), (8.41, 190.0), (190.0, 8.41), (269.0, 269.0), (47.6, 23.8)),
        "pulse": (7.5, 30.0, 120.0, 240.0, 5.95, 47.6, 269.0),
        "arc": ((30.0, 4.32), (240.0, 276.48)),
        "wide": WIDE_ARC,
        "pin": (7.5, 240.0),
    },
}
# the check's brackets reach this share further than the characterisation's,
# so that its trials are offsets of their own
WIDEN = 0.1
SPEC = project_path("spec/accuracy.toml")


@dataclass
class Row:
    cell: str
    figure: str
    pin: str
    related: str
    table: str
    when: str
    index_1: float
    index_2: float | None
    table_value: float
    direct: float
    unit: str
    error: float
    bound: float
    state: str
    passed: bool


@dataclass(frozen=True)
class Bound:
    error_pct: float
    error_ps: float

    def limit(self, direct, unit):
        """The allowed error: a share of the direct value, or error_ps for times where that is larger."""
        share = self.error_pct / 100 * abs(direct)
        return max(share, self.error_ps) if unit == "ps" else share


def read_bound(path=SPEC, section="direct"):
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream).get(section)
    except FileNotFoundError:
        raise InputError("accuracy bounds not found", path) from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"not valid TOML ({error})", path) from None
    if not isinstance(table, dict):
        raise InputError(f"[{section}] is missing", path)
    values = {}
    for key in ("error_pct", "error_ps"):
        value = table.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 < value < math.inf:
            raise InputError(f"{section}.{key} must be a positive number", path)
        values[key] = float(value)
    return Bound(**values)


def compare(bound, cell, figure, pin, related, table, condition, point, table_value, direct, unit, state):
    error = table_value - direct
    limit = bound.limit(direct, unit)
    index_2 = point[1] if len(point) > 1 else None
    return Row(cell, figure, pin, related, table, condition, point[0], index_2, table_value, direct, unit,
               error, limit, state, abs(error) <= limit)


def off_grid(table, point, label):
    """Refuse a checked point that lies on the table's grid or outside it."""
    for number, (value, index) in enumerate(zip(point, (table.index_1, table.index_2)), 1):
        if value in index or not index[0] < value < index[-1]:
            raise IrlpiError(f"{label}: {value:g} is not between grid points of index_{number}")


def widen(search):
    span = search.high - search.low
    if search.kind == "pulse":
        search.high += WIDEN * span
    else:
        search.low -= WIDEN * span / 2
        search.high += WIDEN * span / 2
    return search


class CellCheck:
    """One cell under check: its planner, prepared netlist and written library."""

    def __init__(self, corner, cell, ports, netlist, library):
        self.corner = corner
        self.cell = cell
        self.ports = ports
        self.netlist = netlist
        self.library = library
        self._planner = None

    @property
    def planner(self):
        if self._planner is None and self.cell.clock:
            self._planner = Planner(self.corner, self.cell, self.ports, self.netlist)
        return self._planner

    def leakage(self, levels, storage):
        text = when(self.cell, Condition(levels, storage))
        return self.library.leakage(self.cell.name, text) * self.corner.header.leakage_power_unit


def constraint_searches(check, points):
    if not check.planner:
        return []
    time = check.corner.header.time_unit
    pairs = [(constrained * time, related * time) for constrained, related in points["constraint"]]
    widths = [slew * time for slew in points["pulse"]]
    searches = check.planner.constraint_searches(pairs) + check.planner.pulse_searches(widths)
    return [widen(search) for search in searches]


def constraint_rows(check, searches, bound):
    """Each table's bilinear value against the worst side state's direct search."""
    cell = check.cell
    time = check.corner.header.time_unit
    grouped = {}
    for search in searches:
        key = (search.kind, search.pin, search.direction, search.constrained_slew, search.related_slew)
        grouped.setdefault(key, []).append((search.state, search.result))
    rows = []
    for (kind, pin, direction, constrained, related), values in grouped.items():
        table_name = f"{direction}_constraint"
        if kind == "pulse":
            point = (constrained / time,)
            table = check.library.timing_table(cell.name, pin, pin, "min_pulse_width", table_name)
            figure = "min_pulse_width"
        else:
            point = (constrained / time, related / time)
            figure = f"{kind}_{EDGE_NAMES[cell.closing]}"
            table = check.library.timing_table(cell.name, pin, cell.clock, figure, table_name)
        label = f"{cell.name} {pin} {figure} {table_name}"
        off_grid(table, point, label)
        state, direct = worst(values)
        rows.append(compare(bound, cell.name, figure, pin, cell.clock, table_name, "", point,
                            table.lookup(*point), direct / time, "ps", str(state)))
    return rows


def wide_slews(check, arc):
    """Whether both power tables of the arc reach past the last slew of the kit's index."""
    rise, fall = check.library.output_power(check.cell.name, arc.pin, arc.related)
    return min(rise.index_1[-1], fall.index_1[-1]) > check.corner.header.slew_index[-1]


def arc_points(check, arc, points):
    """The arc's checked points, each refused before any run unless it lies between grid points of both
    power tables."""
    chosen = points["arc"] + (points["wide"] if wide_slews(check, arc) else ())
    for table, name in zip(check.library.output_power(check.cell.name, arc.pin, arc.related),
                           ("rise_power", "fall_power")):
        for point in chosen:
            off_grid(table, point, f"{check.cell.name} {arc.pin} {name}")
    return chosen


def energy_runs(check, points):
    """Long runs: each checked arc at its points for every side state pair, and each pin event."""
    cell, corner = check.cell, check.corner
    header = corner.header
    runs = []
    arcs = [arc for arc in cell.arcs if not cell.clock or arc.related == cell.clock]
    for arc in arcs:
        if len(arc.rise) != len(arc.fall):
            raise InputError(f"{cell.name}: arc {arc.related} to {arc.pin} lists {len(arc.rise)} rise and "
                             f"{len(arc.fall)} fall side states; the long runs pair them")
        for slew, load in arc_points(check, arc, points):
            farads = load * header.capacitance_unit
            step = window(cell, 0.0, farads)[1]
            for number, (rise, fall) in enumerate(zip(arc.rise, arc.fall)):
                sequence = arc_sequence(corner, cell, arc, rise, fall, slew * header.time_unit, farads)
                label = f"{arc.related} to {arc.pin} energy at {slew:g} ps and {load:g} fF, state {number}"
                sweep = sequence_sweep(corner, cell, check.ports, check.netlist, label, sequence, farads, step)
                runs.append((("arc", arc.pin, arc.related, "", (slew, load)), number, sweep))
    for pin in cell.inputs:
        for condition in cell.side_states[pin]:
            if not condition.power:
                continue
            for slew in points["pin"]:
                sequence = pin_sequence(corner, cell, pin, condition, slew * header.time_unit)
                text = when(cell, condition)
                label = f"{pin} energy when {text} at {slew:g} ps"
                sweep = sequence_sweep(corner, cell, check.ports, check.netlist, label, sequence, PIN_LOAD,
                                       CHARGE_STEP)
                runs.append((("pin", pin, "", text, (slew,)), 0, sweep))
    return runs


def energy_rows(check, runs, bound):
    """Each power table's value against the long run, the worst side state for an arc."""
    grouped = {}
    for key, number, sweep in runs:
        energies = window_energies(sweep, check.corner, check.leakage)
        for direction, energy in energies.items():
            grouped.setdefault(key + (direction,), []).append((number, energy))
    rows = []
    for (kind, pin, related, text, point, direction), values in grouped.items():
        if kind == "arc":
            rise, fall = check.library.output_power(check.cell.name, pin, related)
        else:
            rise, fall = check.library.input_power(check.cell.name, pin, text)
        table = rise if direction == "rise" else fall
        table_name = f"{direction}_power"
        off_grid(table, point, f"{check.cell.name} {pin} {table_name} {text}")
        state, direct = worst(values)
        rows.append(compare(bound, check.cell.name, f"{kind} energy", pin, related, table_name, text, point,
                            table.lookup(*point), direct, "fJ", str(state)))
    return rows


def check_constraints(kit, corner_name, names, points_name, lib_folder, work, jobs, bound=None):
    """Direct runs at the checked points of every named cell, compared with its written library."""
    if points_name not in POINTS:
        raise IrlpiError(f"unknown point list '{points_name}' (known: {', '.join(POINTS)})")
    points = POINTS[points_name]
    bound = read_bound() if bound is None else bound
    work = Path(work).resolve()
    header = read_header(kit.liberty(corner_name))
    corner = Corner(corner_name, kit.models(corner_name), header)
    engine = Engine(work, kit.osdi, jobs)
    subcircuits = read_subcircuits(kit.cell_netlist)
    folder = work / "run"
    folder.mkdir(parents=True, exist_ok=True)

    # cells and their libraries
    checks = []
    for cell in select(load_cells(), names):
        library = read_library(Path(lib_folder) / corner_name / f"{cell.name}.lib", whole=True)
        netlist = write_prepared(folder / f"{cell.name}.sp", subcircuits, cell.name, kit.cell_netlist)
        checks.append(CellCheck(corner, cell, subcircuits[cell.name].ports, netlist, library))

    # constraint and pulse-width searches
    searches = [(check, constraint_searches(check, points)) for check in checks]
    busy = [(check.cell.name, check.planner, found) for check, found in searches if found]
    if busy:
        take_states(engine, [(planner, found) for _, planner, found in busy])
        count = sum(len(found) for _, _, found in busy)
        print(f"irlpi check: {count} searches", file=sys.stderr)
        run_searches(engine, busy)

    # energy long runs
    runs = [(check, energy_runs(check, points)) for check in checks]
    sweeps = [sweep for _, found in runs for _, _, sweep in found]
    print(f"irlpi check: {len(sweeps)} energy runs", file=sys.stderr)
    engine.run(sweeps)

    rows = []
    for (check, found), (_, cell_runs) in zip(searches, runs):
        rows += constraint_rows(check, found, bound)
        rows += energy_rows(check, cell_runs, bound)
    run = new_run_name(work, f"check-constraints-{corner_name}")
    print(f"irlpi check: run {run}, {engine.runs} points simulated and {engine.cached} read from the cache",
          file=sys.stderr)
    return rows, (run, engine.runs, engine.cached), bound


def write_rows(path, rows, run):
    """The rows as CSV, each with the run's name and its counts of simulated and cached points."""
    return write_csv(path, Row, rows, dict(zip(("run", "simulated", "cached"), run)))


def summary(rows):
    """A line for each cell and figure: points, misses and the worst error against its bound."""
    groups = {}
    for row in rows:
        groups.setdefault((row.cell, row.figure), []).append(row)
    lines = [f"{'cell':24} {'figure':16} {'points':>6} {'misses':>6} {'worst error':>14} {'bound':>10}  at"]
    for (cell, figure), members in groups.items():
        largest = max(members, key=lambda row: abs(row.error) / row.bound)
        where = f"{largest.pin} {largest.table} {largest.when} at {_point(largest)}".replace("  ", " ")
        lines.append(f"{cell:24} {figure:16} {len(members):6d} {sum(not row.passed for row in members):6d} "
                     f"{largest.error:+11.4g} {largest.unit:2} {largest.bound:7.4g} {largest.unit:2}  {where}")
    return lines


def _point(row):
    return f"({row.index_1:g})" if row.index_2 is None else f"({row.index_1:g}, {row.index_2:g})"

