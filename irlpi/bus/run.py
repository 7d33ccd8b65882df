import dataclasses
import json
import sys
from pathlib import Path

from irlpi import __version__
from irlpi.bus.deck import Part, bus_circuit, bus_sweep, quiet_point, victim_figures
from irlpi.bus.geometry import build_bus
from irlpi.bus.ladder import ladder_subcircuit, ladder_totals
from irlpi.bus.record import TIME_FIGURES, sealed
from irlpi.char.cells import load_cells, select
from irlpi.char.circuit import Corner
from irlpi.char.delay import worst
from irlpi.char.index import domain_nets
from irlpi.char.pins import CHARGE_SLEW, pin_capacitance, pin_sweep
from irlpi.errors import IrlpiError
from irlpi.kit.lef import read_tech_lef
from irlpi.kit.liberty_header import read_header
from irlpi.kit.netlist import read_subcircuits, write_prepared
from irlpi.spice.runner import Engine
from irlpi.spice.workfolder import new_run_name

FIRST_SEGMENTS = 10
DOUBLINGS = 4
# the refinement settles at this count at the most, and a hand-given count may not pass it
MAX_SEGMENTS = FIRST_SEGMENTS * 2 ** DOUBLINGS
SETTLED_PS = 0.1
LOAD_CELL = "INVx1_ASAP7_75t_R"
# the domain's slowest far end needs a slew estimate only, so a coarse ladder and step serve
DOMAIN_SEGMENTS = 20
DOMAIN_MAX_STEP = 5e-12


def aggressor_default(cells, victim, candidates):
    """The inverter whose edge rate per fF lies nearest the victim driver's."""

    def distance(name):
        # a tie goes to the stronger inverter
        return abs(cells[name].output_ps_per_ff - victim.output_ps_per_ff), cells[name].output_ps_per_ff

    return min(candidates, key=distance)


class BusRun:
    """Prepared parts and the engine for the runs of one bus."""

    def __init__(self, kit, corner_name, work, jobs, driver, aggressor, receiver, receiver_loads):
        self.kit = kit
        self.work = Path(work).resolve()
        self.cells = load_cells()
        header = read_header(kit.liberty(corner_name))
        self.corner = Corner(corner_name, kit.models(corner_name), header)
        self.engine = Engine(self.work, kit.osdi, jobs)
        subcircuits = read_subcircuits(kit.cell_netlist)
        folder = self.work / "run"
        folder.mkdir(parents=True, exist_ok=True)
        parts = {}
        for cell in select(self.cells, [driver, aggressor, receiver, LOAD_CELL]):
            path = write_prepared(folder / f"{cell.name}.sp", subcircuits, cell.name, kit.cell_netlist)
            parts[cell.name] = Part(cell, subcircuits[cell.name].ports, path)
        self.parts = parts
        self.victim, self.aggressor, self.receiver = parts[driver], parts[aggressor], parts[receiver]
        if not self.victim.cell.storage:
            raise IrlpiError(f"{driver} is not a sequential cell of the release; the victim driver must be")

        # receiver load, counted in inputs of the smallest inverter
        load = parts[LOAD_CELL]
        sweep = pin_sweep(self.corner, load.cell, load.ports, load.netlist, load.cell.inputs[0],
                          (CHARGE_SLEW / header.time_unit,))
        self.engine.run([sweep])
        measured = pin_capacitance(sweep, load.cell, load.cell.inputs[0], self.corner)
        self.load_input = measured.capacitance * header.capacitance_unit
        self.receiver_loads = receiver_loads

    def quiet(self, bus, segments, edges=("rise", "fall"), max_step=1e-12):
        ladder = ladder_subcircuit(bus, segments)
        text = bus_circuit(self.corner, bus, segments, ladder, self.victim, self.aggressor, self.receiver)
        load = self.receiver_loads * self.load_input
        points = [quiet_point(self.corner, bus, self.victim.cell, edge, load, max_step)
                  for edge in edges]
        sweep = bus_sweep(f"bus {self.victim.cell.name} {segments} segments", text, points, bus,
                          self.victim.cell.clock)
        return sweep, text

    def figures(self, sweep):
        header = self.corner.header
        return {point.extra["edge"]: victim_figures(sweep.results[index], point, self.corner.vdd,
                                                         header.slew_derate, sweep.label)
                for index, point in enumerate(sweep.points)}


def settle(run, bus, first=FIRST_SEGMENTS, doublings=DOUBLINGS):
    """The first segment count whose doubling moves the quiet victim delay by less than SETTLED_PS.

    Pi sections converge as the square of the count, so the change on doubling
    bounds the settled count's own error; the finer run only serves the check.
    """
    counts = [first * 2 ** step for step in range(doublings + 2)]
    results = {}
    history = []
    for index, count in enumerate(counts):
        wanted = [count] if index else [count, counts[1]]
        sweeps = {number: run.quiet(bus, number)[0] for number in wanted if number not in results}
        run.engine.run(list(sweeps.values()))
        for number, sweep in sweeps.items():
            results[number] = run.figures(sweep)
        if index == 0:
            continue
        previous, current = counts[index - 1], count
        change = max(abs(results[current][edge]["delay"] - results[previous][edge]["delay"])
                     for edge in results[current])
        history.append((previous, current, change))
        print(f"irlpi bus: {previous} to {current} segments moves the quiet victim delay by "
              f"{change * 1e12:.3f} ps", file=sys.stderr)
        if change < SETTLED_PS * 1e-12:
            return previous, results[previous], history
    raise IrlpiError(f"the quiet victim delay did not settle to {SETTLED_PS} ps within {counts[-1]} segments "
                     f"(last change {history[-1][2] * 1e12:.3g} ps)")


def build_and_run(kit, corner_name, work, jobs, bus, options, command):
    cells = load_cells()
    study_candidates = options.aggressor_candidates
    driver = select(cells, [options.driver])[0]
    aggressor = options.aggressor_driver or aggressor_default(cells, driver, study_candidates)
    run = BusRun(kit, corner_name, work, jobs, options.driver, aggressor, options.receiver,
                 options.receiver_load)

    if options.segments:
        segments = options.segments
        sweep, _ = run.quiet(bus, segments)
        run.engine.run([sweep])
        quiet = run.figures(sweep)
        history = []
    else:
        segments, quiet, history = settle(run, bus)
    _, text = run.quiet(bus, segments)

    name = options.name or (f"{driver.name}_{bus.layer}_{bus.length_um:g}um_w{bus.width_um:g}"
                            f"_s{bus.spacing_um:g}")
    folder = Path(work) / "bus" / name
    folder.mkdir(parents=True, exist_ok=True)
    totals = ladder_totals(bus)
    record = sealed({
        "generated_by": f"irlpi {__version__}: {command}",
        "run": new_run_name(work, f"bus-{corner_name}"),
        "ngspice": run.engine.version,
        "corner": corner_name,
        "bus": bus.to_json(),
        "victim_driver": driver.name,
        "aggressor_driver": aggressor,
        "receiver": options.receiver,
        "receiver_load_inputs": options.receiver_load,
        "receiver_load_f": options.receiver_load * run.load_input,
        "return": options.return_lines,
        "segments": segments,
        "refinement": [{"from": a, "to": b, "change_ps": change * 1e12} for a, b, change in history],
        "totals": totals,
        "quiet_total_ff": totals["quiet_f"] * 1e15,
        "quiet_total_ff_setrc": bus.setrc_capacitance_ff_per_um * bus.length_um,
        "quiet": {edge: {key: (value * 1e12 if key in TIME_FIGURES else value)
                              for key, value in figures.items()}
                  for edge, figures in quiet.items()},
        "resistance": "DC; the 17 GHz resistance and inductance of the reference paper are not reproduced",
    })
    (folder / "bus.json").write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")
    (folder / "rc.sp").write_text(text)
    return folder, record


def grounded(bus, miller):
    """The victim wire alone, its coupling to both neighbours grounded at a Miller factor."""
    return dataclasses.replace(
        bus, wires=1, victim=0, coupling_ff_per_um=0.0,
        ground_ff_per_um=bus.ground_ff_per_um + bus.neighbours * miller * bus.coupling_ff_per_um)


def domain_far_slew(kit, corner_name, study, work, jobs):
    """Slowest far-end slew of the study domain in seconds, with the driver, net and edge that gave it.

    Each driver of the study switches the longest wire of every net width and
    spacing, its coupling grounded at the study's Miller factor, into the
    largest receiver at its largest load.
    """
    layer = read_tech_lef(kit.tech_lef)[study.layer]
    receiver = study.receivers[-1]
    load = max(study.receiver_loads + study.held_out_receiver_loads)
    length = max(study.all_lengths_um)
    runs = []
    for driver in study.drivers:
        run = BusRun(kit, corner_name, work, jobs, driver, study.aggressor_drivers[0], receiver, load)
        for width, spacing in domain_nets(study, layer):
            bus = build_bus(kit, study.layer, length, width, spacing, study.aggressors,
                            cache_folder=Path(work) / "section")
            sweep, _ = run.quiet(grounded(bus, study.miller), DOMAIN_SEGMENTS, max_step=DOMAIN_MAX_STEP)
            runs.append((run, sweep, (driver, width, spacing)))
    runs[0][0].engine.run([sweep for _, sweep, _ in runs])

    measured = [(net + (edge,), figures["far_slew"])
                for run, sweep, net in runs for edge, figures in run.figures(sweep).items()]
    net, slew = worst(measured)
    return slew, net
