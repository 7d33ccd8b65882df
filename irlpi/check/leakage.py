import sys
from dataclasses import dataclass
from pathlib import Path

from irlpi.char.cells import leakage_states, load_cells, select, when
from irlpi.char.circuit import Corner
from irlpi.char.leakage import clocked_voltages, leakage_sweeps, state_power
from irlpi.check import write_csv
from irlpi.errors import SimulationError
from irlpi.kit.liberty_header import read_header
from irlpi.kit.netlist import read_subcircuits, write_prepared
from irlpi.liberty.reader import read_library
from irlpi.spice.runner import Engine

# ten times the characterisation's scale, under both of ngspice's solvers
RESISTANCE_SCALE = 1000
SOLVERS = ("klu", "sparse")
# the two solutions of a state must lie this close for the point to count as resolved
AGREEMENT_PCT = 1.0
CELL_ROW = "cell_leakage_power"


@dataclass
class Row:
    cell: str
    when: str
    written_pw: float | None
    klu_pw: float | None
    sparse_pw: float | None
    spread_pct: float | None
    error_pct: float | None
    bound_pct: float
    passed: bool
    reason: str


def judge(cell, when_text, written, solved, bound_pct):
    """A written figure (pW) against the mean of its KLU and Sparse solutions, once they agree."""
    klu, sparse = solved
    row = Row(cell, when_text, written, klu, sparse, None, None, bound_pct, False, "")
    if written is None:
        row.reason = "no leakage_power group for this state"
        return row
    if klu is None or sparse is None:
        row.reason = "no resolved DC point"
        return row
    mean = (klu + sparse) / 2
    row.spread_pct = abs(klu - sparse) / mean * 100
    row.error_pct = (written - mean) / mean * 100
    if row.spread_pct > AGREEMENT_PCT:
        row.reason = f"KLU and Sparse lie {row.spread_pct:.2f} percent apart"
        return row
    row.passed = abs(row.error_pct) <= bound_pct
    return row


def solved_power(sweep, cell, corner, problems):
    """The state's power in library units, or None with the reason kept in problems."""
    try:
        return state_power(sweep, cell, corner.vdd) / corner.header.leakage_power_unit
    except SimulationError as error:
        problems.append(str(error))
        return None


def written_leakage(library, cell):
    """The library's leakage_power value of each when, and its cell_leakage_power; a garbled value, a
    repeated when or a missing cell_leakage_power is refused."""
    values = {text: library.leakage(cell, text) for text in library.leakage_whens(cell)}
    return values, library.cell_leakage(cell)


def cell_rows(cell, written, solved, bound_pct):
    """Every state of the cell table, every written group that names no state, and the cell's mean.

    written is what written_leakage read; solved holds a (KLU, Sparse) pair for each state.
    """
    values, mean = written
    states = [when(cell, state) for state in leakage_states(cell)]
    rows = [judge(cell.name, text, values.get(text), solved[index], bound_pct) for index, text in enumerate(states)]
    rows += [Row(cell.name, text, value, None, None, None, None, bound_pct, False,
                 "written state that the cell table does not hold") for text, value in values.items()
             if text not in states]

    # cell mean over the solved states
    pairs = [pair for pair in solved if None not in pair]
    means = tuple(sum(pair[number] for pair in pairs) / len(pairs) for number in (0, 1)) \
        if len(pairs) == len(states) else (None, None)
    rows.append(judge(cell.name, CELL_ROW, mean, means, bound_pct))
    return rows


def check_leakage(kit, corner_name, lib_folder, names, work, jobs, bound):
    """Every written leakage_power state and cell_leakage_power against resolved DC points."""
    work = Path(work).resolve()
    corner = Corner(corner_name, kit.models(corner_name), read_header(kit.liberty(corner_name)))
    engine = Engine(work, kit.osdi, jobs)
    subcircuits = read_subcircuits(kit.cell_netlist)
    folder = work / "run"
    folder.mkdir(parents=True, exist_ok=True)
    cells = select(load_cells(), names)
    written = {cell.name: written_leakage(read_library(Path(lib_folder) / corner_name / f"{cell.name}.lib",
                                                       whole=True), cell.name) for cell in cells}
    real = {cell.name: write_prepared(folder / f"{cell.name}.sp", subcircuits, cell.name, kit.cell_netlist)
            for cell in cells}
    scaled = {cell.name: write_prepared(folder / f"{cell.name}.leakage{RESISTANCE_SCALE}.sp", subcircuits,
                                        cell.name, kit.cell_netlist, RESISTANCE_SCALE) for cell in cells}
    ports = {cell.name: subcircuits[cell.name].ports for cell in cells}

    # clocked starts, then both solvers
    voltages = clocked_voltages(engine, corner, cells, ports, real)
    sweeps = {(cell.name, solver): leakage_sweeps(corner, cell, ports[cell.name], scaled[cell.name],
                                                  voltages.get(cell.name), solver)
              for cell in cells for solver in SOLVERS}
    print(f"irlpi check: {sum(len(found) for found in sweeps.values())} DC points", file=sys.stderr)
    engine.run([sweep for found in sweeps.values() for sweep in found])

    rows = []
    for cell in cells:
        problems = []
        powers = [[solved_power(sweep, cell, corner, problems) for sweep in sweeps[(cell.name, solver)]]
                  for solver in SOLVERS]
        for problem in problems:
            print(f"irlpi check: {problem}", file=sys.stderr)
        rows += cell_rows(cell, written[cell.name], list(zip(*powers)), bound.error_pct)
    return rows


def worst_rows(rows):
    """The row of largest error magnitude for each cell, a failed row ahead of any other."""
    worst = {}
    for row in rows:
        key = (not row.passed, abs(row.error_pct) if row.error_pct is not None else float("inf"))
        if row.cell not in worst or key > worst[row.cell][0]:
            worst[row.cell] = (key, row)
    return [row for _, row in worst.values()]


def write_rows(path, rows):
    return write_csv(path, Row, rows)
