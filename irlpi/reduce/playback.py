import math
from dataclasses import dataclass

from irlpi.check.constraints import read_bound
from irlpi.errors import InputError, IrlpiError
from irlpi.liberty.current import SWING_FRACTIONS, banner_notes, left_out_note
from irlpi.liberty.reader import read_library
from irlpi.reduce.driver import Driver, drive, measure_delay, measure_transition, read_conventions

PICOSECOND = 1e-12
FIGURES = {"delay": "cell_{}", "transition": "{}_transition"}
OFF_GRID_NOTE = "off the grid against the bilinear table value, for information"


@dataclass(frozen=True)
class Arc:
    """A timing arc with the edges that have delay tables, and those of them that have no output current."""
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    directions: tuple
    missing: tuple = ()

    @property
    def label(self):
        return f"{self.related_pin} to {self.pin} {self.timing_type}"


@dataclass
class Row:
    """One figure at one point, with slew and load in library units and times and errors in ps."""
    cell: str
    arc: str
    edge: str
    slew: float
    load: float
    figure: str
    table_value: float
    driver_value: float | None
    error: float | None
    bound: float
    passed: bool
    gate: bool
    note: str = ""


def judge(bound, table_value, driver_value):
    """Error of the driver against the table value, the allowed error and the verdict, all in ps."""
    error = driver_value - table_value
    limit = bound.limit(table_value, "ps")
    return error, limit, abs(error) <= limit


def worst(rows):
    """For each cell, arc, edge and figure, the gated row whose error takes the largest share of its bound."""
    chosen = {}
    for row in rows:
        if not row.gate:
            continue
        key = (row.cell, row.arc, row.edge, row.figure)
        share = math.inf if row.error is None else abs(row.error) / row.bound
        if key not in chosen or share > chosen[key][0]:
            chosen[key] = (share, row)
    return [row for _, row in chosen.values()]


def library_arcs(library):
    """Every timing arc with delay tables."""
    arcs = []
    for cell in (group for group in library.root.groups if group.name == "cell"):
        for pin in (group for group in cell.groups if group.name == "pin"):
            for timing in (group for group in pin.groups if group.name == "timing"):
                names = {group.name for group in timing.groups}
                directions = tuple(direction for direction in ("rise", "fall") if f"cell_{direction}" in names)
                if not directions:
                    continue
                missing = tuple(direction for direction in directions if f"output_current_{direction}" not in names)
                related = timing.attribute("related_pin")
                kind = timing.attribute("timing_type")
                if related is None:
                    raise InputError(f"{timing.label} of {pin.label} has no related_pin", library.path, timing.line)
                for name in pin.arguments:
                    for related_pin in related.value.split():
                        arcs.append(Arc(cell.arguments[0], name, related_pin,
                                        "combinational" if kind is None else kind.value, directions, missing))
    return arcs


def play_library(path, bound=None, off_grid=True, fractions=SWING_FRACTIONS):
    """Rows for every grid point of every arc and edge of a written library, and a few points off it.

    An edge without output current cannot be played, so each of its grid
    points gives failing rows, unless the library's banner says that the
    characterisation left it out; such an edge gives one row with that note.
    """
    library = read_library(path)
    conventions = read_conventions(library)
    bound = bound or read_bound()
    notes = banner_notes(path)
    rows = []
    for arc in library_arcs(library):
        for direction in arc.directions:
            declared = left_out_note(notes, direction, arc.related_pin, arc.pin)
            if direction in arc.missing and declared:
                rows.append(Row(arc.cell, arc.label, direction, None, None, "vectors", None, None, None, None,
                                True, False, declared))
            elif direction in arc.missing:
                rows += missing_rows(library, conventions, bound, arc, direction)
            else:
                rows += play_arc(library, conventions, bound, arc, direction, off_grid, fractions)
    if not rows:
        raise IrlpiError(f"{path} holds no timing arc with delay tables")
    return rows


def play_arc(library, conventions, bound, arc, direction, off_grid=True, fractions=SWING_FRACTIONS):
    currents = library.output_current(arc.cell, arc.pin, arc.related_pin, arc.timing_type, direction)
    tables = delay_tables(library, arc, direction)
    rows = []
    for slew in currents.slews:
        driver = Driver.from_table(currents, slew, conventions, fractions)
        for load in currents.loads:
            rows += play_point(driver, tables, conventions, bound, arc, load, gate=True)
    if off_grid:
        for slew, load in off_grid_points(currents):
            driver = Driver.from_table(currents, slew, conventions, fractions)
            rows += play_point(driver, tables, conventions, bound, arc, load, gate=False)
    return rows


def missing_rows(library, conventions, bound, arc, direction):
    """Failing rows at every grid point of an edge whose output current the library leaves out."""
    scale = conventions.time_unit / PICOSECOND
    note = f"the library holds no output_current_{direction} for this arc"
    rows = []
    for figure, table in delay_tables(library, arc, direction).items():
        for row, slew in enumerate(table.index_1):
            for column, load in enumerate(table.index_2):
                value = table.values[row][column] * scale
                rows.append(Row(arc.cell, arc.label, direction, slew, load, figure, value, None, None,
                                bound.limit(value, "ps"), False, True, note))
    return rows


def delay_tables(library, arc, direction):
    return {figure: library.timing_table(arc.cell, arc.pin, arc.related_pin, arc.timing_type, name.format(direction))
            for figure, name in FIGURES.items()}


def off_grid_points(table):
    """Midpoints of the first and of the last interval of both axes."""
    points = []
    for low, high in ((0, 1), (-2, -1)):
        if len(table.slews) > 1 and len(table.loads) > 1:
            points.append(((table.slews[low] + table.slews[high]) / 2, (table.loads[low] + table.loads[high]) / 2))
    return points


def play_point(driver, tables, conventions, bound, arc, load, gate):
    """Delay and transition of the driver into a lumped load against the tables, both failed by a failed run."""
    scale = conventions.time_unit / PICOSECOND
    values = {}
    note = "" if gate else OFF_GRID_NOTE
    try:
        response = drive(driver, [[0.0]], [[load * conventions.capacitance_unit]])
        values = {"delay": measure_delay(driver, response) / PICOSECOND,
                  "transition": measure_transition(driver, response) / PICOSECOND}
    except IrlpiError as error:
        note = str(error)
    rows = []
    for figure, table in tables.items():
        table_value = table.lookup(driver.slew, load) * scale
        value = values.get(figure)
        if value is None:
            error, limit, passed = None, bound.limit(table_value, "ps"), False
        else:
            error, limit, passed = judge(bound, table_value, value)
        rows.append(Row(arc.cell, arc.label, driver.edge.direction, driver.slew, load, figure, table_value,
                        value, error, limit, passed, gate, note))
    return rows
