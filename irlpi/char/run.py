import csv
import sys
import time
from pathlib import Path

from irlpi import __version__
from irlpi.bus.run import domain_far_slew
from irlpi.char.cells import load_cells, select
from irlpi.char.circuit import Corner
from irlpi.char.constraint import Planner, confirm_start, constraint_tables, run_searches, take_states
from irlpi.char.delay import arc_tables, edge_sweeps, worst
from irlpi.char.index import domain_capacitance, extend_index, subdivide
from irlpi.char.leakage import (
    RESISTANCE_SCALE, cell_leakage, clocked_voltages, leakage_powers, leakage_sweeps, state_leakage)
from irlpi.char.pins import CHARGE_SLEW, pin_capacitance, pin_power, pin_sweep
from irlpi.char.snapshot import AGREEMENT, COMPARED_POINT, compare_starts, needs_clocked_start, started_arcs
from irlpi.kit.lef import cell_size
from irlpi.kit.liberty_header import read_header
from irlpi.kit.netlist import read_subcircuits, write_prepared
from irlpi.liberty.writer import CellModel, ConstraintTable, PinModel, PulseTable, write_library
from irlpi.spice.runner import Engine
from irlpi.spice.workfolder import new_run_name

EDGE_NAMES = {"rise": "rising", "fall": "falling"}
# the bus inverters' energy bends with the ratio of input to output edge, which a grid
# doubled in both axes overstated by up to 20 percent between points
BUS_SLEW_PARTS = 4
BUS_LOAD_PARTS = 2


def release_cells(cells):
    return [name for name, cell in cells.items() if cell.arcs]


class Stages:
    def __init__(self):
        self.started = time.monotonic()
        self.last = self.started
        self.rows = []

    def mark(self, name):
        now = time.monotonic()
        self.rows.append((name, now - self.last))
        print(f"irlpi char: {name} took {now - self.last:.1f} s", file=sys.stderr)
        self.last = now


def characterise(kit, corner_name, names, study, work, lib_folder, jobs, command):
    stages = Stages()
    # decks name their includes from the worker folders, so the work folder is made absolute
    work = Path(work).resolve()
    cells = load_cells()
    chosen = select(cells, names)
    header = read_header(kit.liberty(corner_name))
    corner = Corner(corner_name, kit.models(corner_name), header)
    engine = Engine(work, kit.osdi, jobs)
    slews = header.slew_index
    if CHARGE_SLEW / header.time_unit not in slews:
        raise ValueError("the pin capacitance slew must be a point of the slew index")

    # prepared netlists
    subcircuits = read_subcircuits(kit.cell_netlist)
    run_folder = work / "run"
    run_folder.mkdir(parents=True, exist_ok=True)
    netlists = {}
    receivers = select(cells, study.receivers)
    for cell in chosen + receivers:
        if cell.name in netlists:
            continue
        netlists[cell.name] = write_prepared(run_folder / f"{cell.name}.sp", subcircuits, cell.name,
                                             kit.cell_netlist)
    scaled = {cell.name: write_prepared(run_folder / f"{cell.name}.leakage.sp", subcircuits, cell.name,
                                        kit.cell_netlist, RESISTANCE_SCALE) for cell in chosen}
    stages.mark("netlist preparation")

    # load index from the study domain
    receiver_sweeps = {cell.name: pin_sweep(corner, cell, subcircuits[cell.name].ports, netlists[cell.name],
                                            cell.inputs[0], (CHARGE_SLEW / header.time_unit,))
                       for cell in receivers}
    engine.run(list(receiver_sweeps.values()))
    receiver, receiver_capacitance = worst(
        [(name, pin_capacitance(sweep, cells[name], cells[name].inputs[0], corner).capacitance)
         for name, sweep in receiver_sweeps.items()])
    largest = domain_capacitance(kit, study) + receiver_capacitance
    loads = extend_index(header.load_index, largest)
    print(f"irlpi char: largest net {largest:.4g} fF (receiver {receiver} {receiver_capacitance:.3g} fF); "
          f"load index {', '.join(f'{load:g}' for load in loads)}", file=sys.stderr)
    stages.mark("load index")

    bus_indices = _bus_indices(kit, corner, study, chosen, loads, work, jobs)
    if bus_indices:
        stages.mark("bus inverter index")

    delay_states = _delay_states(engine, corner, chosen, subcircuits, netlists)
    if any(started_arcs(cell) for cell in chosen):
        stages.mark("delay start")

    voltages = clocked_voltages(engine, corner, chosen, {cell.name: subcircuits[cell.name].ports for cell in chosen},
                                netlists)
    if voltages:
        stages.mark("leakage starts")

    # tables
    plans = []
    for cell in chosen:
        ports = subcircuits[cell.name].ports
        netlist = netlists[cell.name]
        cell_slews, cell_loads = bus_indices.get(cell.name, (slews, loads))
        states = delay_states.get(cell.name)
        plans.append({
            "cell": cell,
            "slews": cell_slews,
            "loads": cell_loads,
            "states": states,
            "arcs": [(arc, edge_sweeps(corner, cell, ports, netlist, arc, cell_slews, cell_loads, states))
                     for arc in cell.arcs],
            "pins": [(pin, pin_sweep(corner, cell, ports, netlist, pin, cell_slews)) for pin in cell.inputs],
            "leakage": leakage_sweeps(corner, cell, ports, scaled[cell.name], voltages.get(cell.name)),
        })
    sweeps = [sweep for plan in plans for _, found in plan["arcs"] for sweep in found] + \
             [sweep for plan in plans for _, sweep in plan["pins"]] + \
             [sweep for plan in plans for sweep in plan["leakage"]]
    print(f"irlpi char: {sum(len(sweep.points) for sweep in sweeps)} points in {len(sweeps)} sweeps "
          f"on {engine.jobs} workers", file=sys.stderr)
    engine.run(sweeps)
    stages.mark("delay, power, capacitance and leakage")

    # constraints from clocked states
    searches = _constraints(engine, corner, plans, subcircuits, netlists)
    stages.mark("constraints")

    # libraries
    run_name = new_run_name(work, f"char-{corner_name}")
    for name, _, found in searches:
        path = write_searches(work / "char" / corner_name / f"{name}.searches.csv", found, run_name)
        print(f"irlpi char: wrote {path}", file=sys.stderr)
    written = [_write_cell(kit, corner, plan, lib_folder, _banner(kit, corner, plan, engine, run_name, command))
               for plan in plans]
    stages.mark("libraries")
    for path in written:
        print(f"irlpi char: wrote {path}", file=sys.stderr)
    return written, stages


def _constraints(engine, corner, plans, subcircuits, netlists):
    """The searches of every clocked cell, run side by side, each cell's start then held to a clocked trial."""
    header = corner.header
    searches = []
    for plan in plans:
        cell = plan["cell"]
        if cell.clock:
            planner = Planner(corner, cell, subcircuits[cell.name].ports, netlists[cell.name])
            plan["searches"] = planner.searches(tuple(slew * header.time_unit for slew in header.slew_index))
            searches.append((cell.name, planner, plan["searches"]))
    if not searches:
        return searches
    take_states(engine, [(planner, found) for _, planner, found in searches])
    print(f"irlpi char: {sum(len(found) for _, _, found in searches)} constraint searches", file=sys.stderr)
    run_searches(engine, searches)
    for name, planner, found in searches:
        search, quick, full = confirm_start(engine, planner, found)
        print(f"irlpi char: {name} {search.label} at {search.result * 1e12:.4g} ps: delay "
              f"{quick * 1e12:.4f} ps from the stored state, {full * 1e12:.4f} ps after the clock edges",
              file=sys.stderr)
        for line in trial_counts(found):
            print(f"irlpi char: {name} {line}", file=sys.stderr)
    return searches


def _banner(kit, corner, plan, engine, run_name, command):
    banner = [
        f"generated by irlpi {__version__}: {command}",
        f"run {run_name} with {engine.version}, {engine.jobs} workers, "
        f"{engine.runs} points simulated and {engine.cached} read from the cache, "
        f"{engine.cpu_seconds():.0f} s of ngspice CPU time",
        f"kit netlist {kit.cell_netlist.name}, models {corner.models.name}, "
        f"header of {corner.header.path.name}",
    ]
    if plan["cell"].storage:
        banner.append("delay runs start from the node voltages that real clock edges leave" if plan["states"]
                      else "delay runs start from the DC operating point with the storage node set")
    banner.append(f"leakage from DC operating points with every parasitic resistor times {RESISTANCE_SCALE:g}")
    return banner + ["do not edit; rerun the command to rebuild"]


def _write_cell(kit, corner, plan, lib_folder, banner):
    cell = plan["cell"]
    model = _cell_model(kit, corner, cell, plan)
    left_out = [note for pin in model.pins for tables in pin.timing for note in tables.left_out]
    for note in left_out:
        print(f"irlpi char: {cell.name} {note}", file=sys.stderr)
    path = Path(lib_folder) / corner.name / f"{cell.name}.lib"
    write_library(path, f"irlpi_{cell.name}_{corner.name}", corner.header, model,
                  banner[:-1] + left_out + banner[-1:])
    return path


def _delay_states(engine, corner, chosen, subcircuits, netlists):
    """The clocked states of each storage cell whose delay at COMPARED_POINT moves by more than AGREEMENT
    between the DC start and the clocked one; cells whose delays agree are left out."""
    compared = compare_starts(engine, corner, chosen, {cell.name: subcircuits[cell.name].ports for cell in chosen},
                              netlists)
    chosen_states = {}
    slew, load = COMPARED_POINT
    for name, (states, rows) in compared.items():
        for arc, direction, number, dc_delay, dc_transition, delay, transition in rows:
            print(f"irlpi char: {name} {arc.related} to {arc.pin} {direction}, side state {number}, at "
                  f"{slew:g} ps and {load:g} fF: delay {dc_delay:.3f} ps from the DC start, {delay:.3f} ps "
                  f"clocked; transition {dc_transition:.3f} and {transition:.3f} ps", file=sys.stderr)
        if needs_clocked_start(rows):
            chosen_states[name] = states
        start = "clocked" if name in chosen_states else "DC"
        print(f"irlpi char: {name} delay runs start from the {start} state (limit {AGREEMENT:g} ps)",
              file=sys.stderr)
    return chosen_states


def write_searches(path, searches, run):
    """Each search's result and trial count, and how many finished neighbours gave its guess."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["kind", "pin", "direction", "state", "constrained_ps", "related_ps", "result_ps",
                         "trials", "neighbours", "run"])
        for search in searches:
            writer.writerow([search.kind, search.pin, search.direction, search.state,
                             f"{search.constrained_slew * 1e12:g}", f"{search.related_slew * 1e12:g}",
                             f"{search.result * 1e12:.6g}", len(search.trials), len(search.after), run])
    return path


def trial_counts(searches):
    """The mean and largest trial count of each table's searches, a line each."""
    tables = {}
    for search in searches:
        tables.setdefault((search.kind, search.pin, search.direction), []).append(len(search.trials))
    return [f"{kind} {pin} {direction}: {sum(counts) / len(counts):.2f} trials a search on average, at most "
            f"{max(counts)}, over {len(counts)} searches" for (kind, pin, direction), counts in tables.items()]


def _bus_indices(kit, corner, study, chosen, loads, work, jobs):
    """Slew and load index of each chosen bus inverter.

    The slew index is doubled until it covers the domain's slowest far end, and
    its doublings past the kit's index are split into BUS_SLEW_PARTS steps and
    every doubling of the load index into BUS_LOAD_PARTS.
    """
    inverters = [cell.name for cell in chosen if cell.name in study.receivers + study.aggressor_drivers]
    if not inverters:
        return {}
    header = corner.header
    far_slew, (driver, width, spacing, edge) = domain_far_slew(kit, corner.name, study, work, jobs)
    doubled = extend_index(header.slew_index, far_slew / header.time_unit, "slew index", "ps")
    slews = subdivide(doubled, float(header.slew_index[-1]), BUS_SLEW_PARTS)
    bus_loads = subdivide(loads, loads[0], BUS_LOAD_PARTS)
    print(f"irlpi char: slowest far end {far_slew * 1e12:.4g} ps ({driver} {edge}, {width:g} um wide at "
          f"{spacing:g} um); bus inverter slew index {', '.join(f'{slew:g}' for slew in slews)}; load index "
          f"{', '.join(f'{load:g}' for load in bus_loads)}", file=sys.stderr)
    return {name: (slews, bus_loads) for name in inverters}


def constraint_table(cell, kind, pin, tables, time_unit):
    """The rise and fall constraint of one setup or hold group in library units, on their common grid."""
    rows, columns, rise = tables[(kind, pin, "rise")]
    fall_rows, fall_columns, fall = tables[(kind, pin, "fall")]
    if (rows, columns) != (fall_rows, fall_columns):
        raise ValueError(f"{cell.name}: {pin} {kind} rise and fall tables lie on different grids")

    def index(slews):
        return tuple(round(slew / time_unit, 6) for slew in slews)

    def grid(values):
        return [[value / time_unit for value in row] for row in values]

    return ConstraintTable(cell.clock, f"{kind}_{EDGE_NAMES[cell.closing]}", index(rows), index(columns),
                           grid(rise), grid(fall))


def _cell_model(kit, corner, cell, plan):
    header = corner.header
    slews = plan["slews"]
    loads = plan["loads"]
    width, height = cell_size(kit.cell_lef, cell.name)
    pin_sweeps = dict(plan["pins"])
    leakages = leakage_powers(plan["leakage"], cell, corner)
    static = state_leakage(cell, leakages, header)
    tables = pulses = None
    # constraint grids
    constraint_index = header.slew_index
    if "searches" in plan:
        tables, pulses = constraint_tables(plan["searches"], tuple(slew * header.time_unit
                                                                  for slew in constraint_index))

    models = []
    for pin, spec in cell.pins.items():
        model = PinModel(pin, spec["direction"], clock=bool(spec.get("clock")), function=spec.get("function"))
        if pin in pin_sweeps:
            measured = pin_capacitance(pin_sweeps[pin], cell, pin, corner)
            model.capacitance = measured.capacitance
            model.rise_capacitance = measured.rise
            model.fall_capacitance = measured.fall
            model.max_transition = float(slews[-1])
            model.power = pin_power(pin_sweeps[pin], cell, pin, corner, slews, static)
        else:
            model.max_capacitance = float(loads[-1])
        model.timing = [arc_tables(found, arc, slews, loads, header, static)
                        for arc, found in plan["arcs"] if arc.pin == pin]
        if tables and pin in cell.data_pins:
            model.constraints = [constraint_table(cell, kind, pin, tables, header.time_unit)
                                 for kind in ("setup", "hold")]
        if pulses and pin == cell.clock:
            model.pulse = PulseTable(constraint_index, *(
                [value / header.time_unit for value in pulses[direction]] if direction in pulses else None
                for direction in ("rise", "fall")))
        models.append(model)
    return CellModel(cell.name, round(width * height, 6), models, cell.groups, leakages, cell_leakage(leakages),
                     cell.data)
