import sys
import time
from pathlib import Path

from irlpi import __version__
from irlpi.bus.run import domain_far_slew
from irlpi.char.cells import load_cells, select
from irlpi.char.circuit import Corner
from irlpi.char.constraint import Planner, constraint_tables, run_searches
from irlpi.char.delay import arc_tables, edge_sweep, worst
from irlpi.char.index import domain_capacitance, extend_index
from irlpi.char.leakage import cell_leakage, leakage_powers, leakage_sweep, state_leakage
from irlpi.char.pins import CHARGE_SLEW, pin_capacitance, pin_power, pin_sweep
from irlpi.kit.lef import cell_size
from irlpi.kit.liberty_header import read_header
from irlpi.kit.netlist import read_subcircuits, write_prepared
from irlpi.liberty.writer import CellModel, ConstraintTable, PinModel, PulseTable, write_library
from irlpi.spice.runner import Engine
from irlpi.spice.workfolder import new_run_name

EDGE_NAMES = {"rise": "rising", "fall": "falling"}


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
    held = {}
    receivers = select(cells, study.receivers)
    for cell in chosen + receivers:
        if cell.name in netlists:
            continue
        netlists[cell.name] = write_prepared(run_folder / f"{cell.name}.sp", subcircuits, cell.name,
                                             kit.cell_netlist)
        held[cell.name] = netlists[cell.name]
        if cell.storage:
            held[cell.name] = write_prepared(run_folder / f"{cell.name}.held.sp", subcircuits, cell.name,
                                             kit.cell_netlist, (cell.storage,))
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

    slew_indices = _slew_indices(kit, corner, study, chosen, work, jobs)
    if slew_indices:
        stages.mark("bus inverter slew index")

    # tables
    plans = []
    for cell in chosen:
        ports = subcircuits[cell.name].ports
        netlist = netlists[cell.name]
        cell_slews = slew_indices.get(cell.name, slews)
        plans.append({
            "cell": cell,
            "slews": cell_slews,
            "arcs": [(arc, edge_sweep(corner, cell, ports, netlist, arc, cell_slews, loads)) for arc in cell.arcs],
            "pins": [(pin, pin_sweep(corner, cell, ports, netlist, pin, cell_slews)) for pin in cell.inputs],
            "leakage": leakage_sweep(corner, cell, ports, held[cell.name]),
        })
    sweeps = [sweep for plan in plans for _, sweep in plan["arcs"] + plan["pins"]] + \
             [plan["leakage"] for plan in plans]
    print(f"irlpi char: {sum(len(sweep.points) for sweep in sweeps)} points in {len(sweeps)} sweeps "
          f"on {engine.jobs} workers", file=sys.stderr)
    engine.run(sweeps)
    stages.mark("delay, power, capacitance and leakage")

    # constraints
    searches = []
    for plan in plans:
        cell = plan["cell"]
        if cell.clock:
            planner = Planner(corner, cell, subcircuits[cell.name].ports, netlists[cell.name])
            plan["searches"] = planner.searches(tuple(slew * header.time_unit for slew in slews))
            searches.append((cell.name, planner, plan["searches"]))
    if searches:
        count = sum(len(found) for _, _, found in searches)
        print(f"irlpi char: {count} constraint searches of {1 + 12} rounds", file=sys.stderr)
        run_searches(engine, searches)
    stages.mark("constraints")

    # libraries
    run_name = new_run_name(work, f"char-{corner_name}")
    written = []
    for plan in plans:
        cell = plan["cell"]
        model = _cell_model(kit, corner, cell, plan, loads)
        banner = [
            f"generated by irlpi {__version__}: {command}",
            f"run {run_name} with {engine.version}, {engine.jobs} workers, "
            f"{engine.runs} points simulated and {engine.cached} read from the cache, "
            f"{engine.cpu_seconds():.0f} s of ngspice CPU time",
            f"kit netlist {kit.cell_netlist.name}, models {corner.models.name}, "
            f"header of {header.path.name}",
            "do not edit; rerun the command to rebuild",
        ]
        path = Path(lib_folder) / corner_name / f"{cell.name}.lib"
        write_library(path, f"irlpi_{cell.name}_{corner_name}", header, model, banner)
        written.append(path)
    stages.mark("libraries")
    for path in written:
        print(f"irlpi char: wrote {path}", file=sys.stderr)
    return written, stages


def _slew_indices(kit, corner, study, chosen, work, jobs):
    """Slew index of each chosen bus inverter, doubled until it covers the domain's slowest far end."""
    inverters = [cell.name for cell in chosen if cell.name in study.receivers + study.aggressor_drivers]
    if not inverters:
        return {}
    header = corner.header
    far_slew, (driver, width, spacing, edge) = domain_far_slew(kit, corner.name, study, work, jobs)
    slews = extend_index(header.slew_index, far_slew / header.time_unit, "slew index", "ps")
    print(f"irlpi char: slowest far end {far_slew * 1e12:.4g} ps ({driver} {edge}, {width:g} um wide at "
          f"{spacing:g} um); bus inverter slew index {', '.join(f'{slew:g}' for slew in slews)}", file=sys.stderr)
    return {name: slews for name in inverters}


def _cell_model(kit, corner, cell, plan, loads):
    header = corner.header
    slews = plan["slews"]
    width, height = cell_size(kit.cell_lef, cell.name)
    pin_sweeps = dict(plan["pins"])
    leakages = leakage_powers(plan["leakage"], cell, corner)
    static = state_leakage(cell, leakages, header)
    tables = pulses = None
    # constraints take the kit's own slew index in both axes
    constraint_index = header.slew_index
    if "searches" in plan:
        tables, pulses = constraint_tables(plan["searches"], tuple(slew * header.time_unit
                                                                  for slew in constraint_index))

    def time_grid(rows):
        return [[value / header.time_unit for value in row] for row in rows]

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
        model.timing = [arc_tables(sweep, arc, slews, loads, header, static)
                        for arc, sweep in plan["arcs"] if arc.pin == pin]
        if tables and pin in cell.data_pins:
            model.constraints = [
                ConstraintTable(cell.clock, f"{kind}_{EDGE_NAMES[cell.closing]}", constraint_index, constraint_index,
                                time_grid(tables[(kind, pin, "rise")]), time_grid(tables[(kind, pin, "fall")]))
                for kind in ("setup", "hold")]
        if pulses and pin == cell.clock:
            model.pulse = PulseTable(constraint_index, *(
                [value / header.time_unit for value in pulses[direction]] if direction in pulses else None
                for direction in ("rise", "fall")))
        models.append(model)
    return CellModel(cell.name, round(width * height, 6), models, cell.groups, leakages, cell_leakage(leakages),
                     cell.data)
