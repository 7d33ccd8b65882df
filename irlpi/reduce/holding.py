from pathlib import Path

from irlpi.bus.deck import Part, connect
from irlpi.char.cells import load_cells, select
from irlpi.char.circuit import TRANSIENT_OPTIONS, Corner
from irlpi.errors import IrlpiError, SimulationError
from irlpi.kit.liberty_header import read_header
from irlpi.kit.netlist import read_subcircuits, write_prepared
from irlpi.spice.deck import alter, fill
from irlpi.spice.runner import Engine, Point, Sweep

# output pulled this far off its rail, in volts
HOLD_OFFSET = 5e-3
# the rail that a quiet aggressor wire sits at: quiet_point holds every aggressor input high
QUIET_RAIL = "low"
# input level that holds each rail
RAILS = {"low": 1, "high": 0}


def holding_sweep(corner, part):
    """DC runs of an inverter with its input at a rail and its output pulled a little off the other."""
    cell = part.cell
    if len(cell.inputs) != 1 or cell.pins[cell.outputs[0]].get("function") != f"!{cell.inputs[0]}":
        raise IrlpiError(f"{cell.name} is not an inverter, so it cannot hold an aggressor wire")
    nodes = {cell.inputs[0]: "in", cell.outputs[0]: "out"}
    text = fill("hold", cell=cell.name, corner=corner.name, models=corner.models, netlist=part.netlist,
                temperature=corner.temperature, options=TRANSIENT_OPTIONS, vdd=corner.vdd,
                connections=connect(part, nodes))
    points = []
    for rail, level in RAILS.items():
        volts = 0.0 if rail == "low" else corner.vdd
        offset = HOLD_OFFSET if rail == "low" else -HOLD_OFFSET
        block = fill("hold_point", alter=alter({"level": level}), rail=f"{volts:.6g}",
                     pulled=f"{volts + offset:.6g}", offset=f"{offset:.6g}")
        points.append(Point(rail, block, ("resistance", "railcurrent")))
    return Sweep(f"{cell.name} holding resistance", text, points)


def holding_resistance(kit, corner_name, work, cell_name, jobs=2):
    """Output resistance of a kit inverter held at each rail, in ohms, by rail name (low, high)."""
    cells = load_cells()
    cell = select(cells, [cell_name])[0]
    header = read_header(kit.liberty(corner_name))
    corner = Corner(corner_name, kit.models(corner_name), header)
    engine = Engine(work, kit.osdi, jobs, progress=False)
    folder = Path(engine.work) / "run"
    folder.mkdir(parents=True, exist_ok=True)
    subcircuits = read_subcircuits(kit.cell_netlist)
    netlist = write_prepared(folder / f"{cell.name}.sp", subcircuits, cell.name, kit.cell_netlist)
    part = Part(cell, subcircuits[cell.name].ports, netlist)

    sweep = holding_sweep(corner, part)
    engine.run([sweep])
    resistances = {}
    for index, point in enumerate(sweep.points):
        figures = sweep.results[index]
        value = figures["resistance"]
        # left free, the output would sit this far off the rail
        drift = abs(figures["railcurrent"]) * value
        if not value > 0 or drift > HOLD_OFFSET:
            raise SimulationError(f"{sweep.label}: {value:.4g} ohm and {drift * 1e3:.3g} mV of drift at the "
                                  f"{point.value} rail, so the output does not hold that rail")
        resistances[point.value] = value
    return resistances
