import sys
from pathlib import Path

from irlpi.char.cells import Start, load_cells
from irlpi.char.circuit import Corner, circuit
from irlpi.char.constraint import CONFIRM_SLEWS, Planner, run_searches, take_states
from irlpi.char.snapshot import AGREEMENT, COMPARED_POINT, compare_starts, needs_clocked_start, snapshot_sweep
from irlpi.kit.liberty_header import read_header
from irlpi.kit.netlist import read_subcircuits, write_prepared
from irlpi.kit.paths import kit_from_environment
from irlpi.spice.deck import alter, fill
from irlpi.spice.runner import Engine, Point, Sweep
from irlpi.spice.workfolder import new_run_name

CELLS = ("DFFHQNx1_ASAP7_75t_R", "DFFHQNx3_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R", "DHLx2_ASAP7_75t_R",
         "ICGx1_ASAP7_75t_R", "ICGx3_ASAP7_75t_R")
LATCH = "DHLx2_ASAP7_75t_R"
# the floating node between series devices of DFFHQNx3, with the start of its hold fall trials
FLOATING = ("DFFHQNx3_ASAP7_75t_R", "N_M18_d", Start.of({"CLK": 0, "D": 1}, 0))


class Setting:
    def __init__(self, work):
        self.kit = kit_from_environment()
        self.header = read_header(self.kit.liberty("tt"))
        self.corner = Corner("tt", self.kit.models("tt"), self.header)
        self.cells = load_cells()
        self.subcircuits = read_subcircuits(self.kit.cell_netlist)
        self.engine = Engine(Path(work).resolve(), self.kit.osdi)

    def netlist(self, name):
        folder = self.engine.work / "run"
        folder.mkdir(parents=True, exist_ok=True)
        return write_prepared(folder / f"{name}.sp", self.subcircuits, name, self.kit.cell_netlist)


def delay_rows(setting):
    """Every started arc of the release cells at COMPARED_POINT from both starts."""
    lines = ["| cell | arc | edge | side state | delay, DC start | delay, clocked | transition, DC start | "
             "transition, clocked |", "|---|---|---|---|---|---|---|---|"]
    cells = [setting.cells[name] for name in CELLS]
    compared = compare_starts(setting.engine, setting.corner, cells,
                              {name: setting.subcircuits[name].ports for name in CELLS},
                              {name: setting.netlist(name) for name in CELLS})
    verdicts = []
    for name in CELLS:
        if name not in compared:
            verdicts.append(f"{name}: every arc follows a prior edge of its related pin, so none is compared.")
            continue
        _, rows = compared[name]
        for arc, direction, number, dc_delay, dc_transition, delay, transition in rows:
            lines.append(f"| {name} | {arc.related} to {arc.pin} | {direction} | {number} | {dc_delay:.3f} ps | "
                         f"{delay:.3f} ps | {dc_transition:.3f} ps | {transition:.3f} ps |")
        start = "the clocked state" if needs_clocked_start(rows) else "the DC operating point"
        verdicts.append(f"{name}: delay tables start from {start}.")
    return lines, verdicts


def floating_node(setting):
    """The floating node's voltage after the clocked run and in the DC point under the storage .ic."""
    name, node, start = FLOATING
    cell = setting.cells[name]
    ports, netlist = setting.subcircuits[name].ports, setting.netlist(name)
    clocked = snapshot_sweep(setting.corner, cell, ports, netlist, start)
    text = circuit(setting.corner, cell, ports, netlist, "DC start")
    levels = {f"level_{pin}": level for pin, level in start.levels}
    block = fill("snapshot", alter=alter(levels | {"storage": start.storage, "load": "1.44f"}), step="0.5p",
                 stop="1p", max_step="0.5p", pin=cell.outputs[0], start="0.5p")
    dc = Sweep(f"{name} DC start", text, [Point(("DC start", start.levels), block, ("vstart", "vend"), state=True)],
               save=("v(QN)",))
    setting.engine.run([clocked, dc])
    wanted = f"v(xdut.{node.lower()})"
    return name, node, start, clocked.results[0][wanted], dc.results[0][wanted]


def latch_rows(setting):
    """Setup and hold of the latch at CONFIRM_SLEWS from its transparent phase and from the DC point."""
    cell = setting.cells[LATCH]
    netlist = setting.netlist(LATCH)
    constrained, related = CONFIRM_SLEWS
    found = {}
    for clocked in (False, True):
        planner = Planner(setting.corner, cell, setting.subcircuits[LATCH].ports, netlist, clocked=clocked)
        searches = [planner.search(kind, "D", direction, constrained, related, 0, {})
                    for kind in ("setup", "hold") for direction in ("rise", "fall")]
        take_states(setting.engine, [(planner, searches)])
        run_searches(setting.engine, [(LATCH, planner, searches)])
        found[clocked] = searches
    lines = ["| table | DC start | clocked start | clocked less DC |", "|---|---|---|---|"]
    for dc, clocked in zip(found[False], found[True]):
        lines.append(f"| D {dc.kind}_falling {dc.direction}_constraint | {dc.result * 1e12:.3f} ps | "
                     f"{clocked.result * 1e12:.3f} ps | {(clocked.result - dc.result) * 1e12:+.3f} ps |")
    return lines


def main(work, output):
    setting = Setting(work)
    delays, verdicts = delay_rows(setting)
    latch = latch_rows(setting)
    name, node, start, clocked, dc = floating_node(setting)
    run = new_run_name(setting.engine.work, "start-tt")
    slew, load = COMPARED_POINT
    constrained, related = CONFIRM_SLEWS
    text = [
        "# Clocked start against the DC start",
        "",
        f"Generated by tools/start_report.py in run {run}, which simulated {setting.engine.runs} points and read "
        f"{setting.engine.cached} from the cache of its work folder ({work}).",
        "",
        f"In {name}, with {start.label.replace('S=', 'the storage at ')}, the node {node} sits at {clocked:.3f} V "
        f"after the clocked run and at {dc:.3f} V 1 ps into a run from the DC point with the storage node set.",
        "",
        "## Delay tables",
        "",
        f"Each arc that starts from a set state is run at {slew:g} ps and {load:g} fF from the DC operating "
        "point with the storage node set by `.ic` and from the node voltages that real clock edges leave. A "
        f"cell's delay tables start from the clocked state where any delay or transition moves by more than "
        f"{AGREEMENT:g} ps. The clock gates' CLK to GCLK arc follows a prior edge of CLK in both, so it is not "
        "compared.",
        "",
        *delays,
        "",
        *verdicts,
        "",
        "## Latch constraints through the transparent phase",
        "",
        f"{LATCH} reaches the state of a constraint trial through its transparent phase (CLK high). Setup and "
        f"hold of D at {constrained * 1e12:g} ps constrained and {related * 1e12:g} ps related slew, searched "
        "from the DC point with the storage node set and from the state that opening the latch leaves:",
        "",
        *latch,
        "",
    ]
    Path(output).write_text("\n".join(text))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python tools/start_report.py WORK REPORT")
    main(*sys.argv[1:])
