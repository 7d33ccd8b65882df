import csv
import sys
from pathlib import Path

from irlpi.char.cells import load_cells
from irlpi.char.circuit import Corner
from irlpi.char.constraint import Planner, run_searches, take_states
from irlpi.char.search import BISECTION_STEPS, FINAL, Bisection
from irlpi.kit.liberty_header import read_header
from irlpi.kit.netlist import read_subcircuits, write_prepared
from irlpi.kit.paths import kit_from_environment
from irlpi.spice.runner import Engine
from irlpi.spice.workfolder import new_run_name

COMPARED = "DFFHQNx1_ASAP7_75t_R"
GUESS_NAMES = {"0": "whole bracket (middle point)", "1": "next to the middle", "2": "line of two",
               "3": "plane of three"}


def read_searches(folder):
    """Rows of every cell's searches CSV in WORK/char/tt, and the run that wrote them."""
    paths = sorted(Path(folder).glob("*.searches.csv"))
    if not paths:
        raise SystemExit(f"search_report: no searches CSV in {folder}; run irlpi char first")
    rows = {}
    for path in paths:
        with open(path, newline="") as stream:
            found = list(csv.DictReader(stream))
        if not found:
            raise SystemExit(f"search_report: {path} holds no rows")
        rows[path.name.split(".")[0]] = found
    runs = {row["run"] for found in rows.values() for row in found}
    if len(runs) != 1:
        raise SystemExit(f"search_report: the CSVs come from the runs {', '.join(sorted(runs))}")
    return rows, runs.pop()


def key(kind, pin, direction, state, constrained, related):
    return (kind, pin, direction, int(state), round(float(constrained), 6), round(float(related), 6))


def bisections(work, cell_name):
    """Results of the reference bisection at every grid point of one cell, from the same clocked states."""
    kit = kit_from_environment()
    header = read_header(kit.liberty("tt"))
    corner = Corner("tt", kit.models("tt"), header)
    cell = load_cells()[cell_name]
    subcircuits = read_subcircuits(kit.cell_netlist)
    engine = Engine(Path(work).resolve(), kit.osdi)
    (engine.work / "run").mkdir(parents=True, exist_ok=True)
    netlist = write_prepared(engine.work / "run" / f"{cell_name}.sp", subcircuits, cell_name, kit.cell_netlist)
    planner = Planner(corner, cell, subcircuits[cell_name].ports, netlist)
    slews = tuple(slew * header.time_unit for slew in header.slew_index)
    searches = []
    for search in planner.searches(slews):
        searches.append(Bisection(search.kind, search.pin, search.direction, search.constrained_slew,
                                  search.related_slew, search.state, search.side, search.low, search.high,
                                  criterion=search.criterion))
    take_states(engine, [(planner, searches)])
    run_searches(engine, [(cell_name, planner, searches)])
    run = new_run_name(engine.work, "bisection-tt")
    results = {key(s.kind, s.pin, s.direction, s.state, s.constrained_slew * 1e12, s.related_slew * 1e12):
               (s.result * 1e12, (s.passing[0] - s.failing[0]) * 1e12) for s in searches}
    return results, (run, engine.runs, engine.cached)


def count_lines(rows):
    lines = ["| cell | table | searches | mean trials | most trials |", "|---|---|---|---|---|"]
    for cell, found in rows.items():
        tables = {}
        for row in found:
            tables.setdefault((row["kind"], row["pin"], row["direction"]), []).append(int(row["trials"]))
        for (kind, pin, direction), counts in tables.items():
            lines.append(f"| {cell} | {kind} {pin} {direction} | {len(counts)} | "
                         f"{sum(counts) / len(counts):.2f} | {max(counts)} |")
    return lines


def guess_lines(rows):
    groups = {}
    for found in rows.values():
        for row in found:
            groups.setdefault(row["neighbours"], []).append(int(row["trials"]))
    lines = ["| guess | searches | mean trials | most trials | at or above a bisection's |",
             "|---|---|---|---|---|"]
    for neighbours in sorted(groups):
        counts = groups[neighbours]
        beyond = sum(count >= BISECTION_STEPS + 2 for count in counts)
        lines.append(f"| {GUESS_NAMES.get(neighbours, neighbours)} | {len(counts)} | {sum(counts) / len(counts):.2f} | "
                     f"{max(counts)} | {beyond} |")
    return lines


def comparison_lines(found, results):
    differences = []
    for row in found:
        point = key(row["kind"], row["pin"], row["direction"], row["state"], row["constrained_ps"],
                    row["related_ps"])
        if point not in results:
            raise SystemExit(f"search_report: no bisection at {point}")
        value, width = results[point]
        differences.append((float(row["result_ps"]) - value, width, point))
    within = sum(abs(difference) <= FINAL * 1e12 for difference, _, _ in differences)
    inside = sum(abs(difference) <= max(FINAL * 1e12, width) for difference, width, _ in differences)
    worst = max(differences, key=lambda item: abs(item[0]))
    widest = max(width for _, width, _ in differences)
    lines = [f"Of {len(differences)} values, {within} lie within {FINAL * 1e12:g} ps of the bisection and "
             f"{inside} within the larger of {FINAL * 1e12:g} ps and the bisection's own final bracket, which "
             f"is up to {widest:.3f} ps wide. The largest difference is {worst[0]:+.3f} ps "
             f"({worst[2][0]} {worst[2][1]} {worst[2][2]}, side state {worst[2][3]}, at {worst[2][4]:g} and "
             f"{worst[2][5]:g} ps), where the bisection's bracket is {worst[1]:.3f} ps wide.", ""]
    beyond = [item for item in differences if abs(item[0]) > FINAL * 1e12]
    if beyond:
        lines += ["| table | side state | at (ps) | new less bisection | bisection bracket |", "|---|---|---|---|---|"]
        for difference, width, point in beyond:
            lines.append(f"| {point[0]} {point[1]} {point[2]} | {point[3]} | {point[4]:g}, {point[5]:g} | "
                         f"{difference:+.3f} ps | {width:.3f} ps |")
    return lines


def main(work, output):
    rows, run = read_searches(Path(work) / "char" / "tt")
    if COMPARED not in rows:
        raise SystemExit(f"search_report: no searches of {COMPARED} in {work}")
    results, (bisection_run, simulated, cached) = bisections(work, COMPARED)
    counts = [int(row["trials"]) for found in rows.values() for row in found]
    text = [
        "# Setup, hold and pulse-width searches",
        "",
        f"Generated by tools/search_report.py from the searches of run {run} (`irlpi char`, CSVs in "
        f"{work}/char/tt) and the reference bisection of {COMPARED} in run {bisection_run}, which simulated "
        f"{simulated} trials and read {cached} from the cache of the same work folder. The cache holds the "
        f"characterisation's own trials, whose relaxed ends the bisection repeats, and the trials of any earlier "
        f"run of this report.",
        "",
        f"Over all {len(counts)} searches of the six release cells a value took {sum(counts) / len(counts):.2f} "
        f"trials on average and at most {max(counts)}, against {BISECTION_STEPS + 2} for the bisection "
        f"({BISECTION_STEPS} halvings after both ends). A trial count includes the relaxed end.",
        "",
        "## Trials by guess",
        "",
        "Each table starts at its middle point from the whole bracket. The other points start from a guess "
        "out of finished neighbours, and the bracket is widened from the guess until it straddles.",
        "",
        *guess_lines(rows),
        "",
        "## Trials by table",
        "",
        *count_lines(rows),
        "",
        f"## Against a {BISECTION_STEPS}-step bisection",
        "",
        f"Every grid point of {COMPARED} was bisected {BISECTION_STEPS} times from the whole bracket, from the "
        "same clocked states and with the same pass rule, and its passing end is compared with the value the "
        "characterisation wrote.",
        "",
        *comparison_lines(rows[COMPARED], results),
        "",
    ]
    Path(output).write_text("\n".join(text))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python tools/search_report.py WORK REPORT")
    main(*sys.argv[1:])
