import argparse
import shlex
import sys
from pathlib import Path

from irlpi import __version__
from irlpi.errors import IrlpiError


def _cell_names(arguments):
    from irlpi.char.cells import load_cells
    from irlpi.char.run import release_cells

    if bool(arguments.cells) == arguments.all:
        raise IrlpiError("give either --cells CELL... or --all")
    return release_cells(load_cells()) if arguments.all else arguments.cells


def _char(arguments):
    from irlpi.char.run import characterise
    from irlpi.kit.paths import kit_from_environment
    from irlpi.study import read_study

    names = _cell_names(arguments)
    kit = kit_from_environment(arguments.kit)
    study = read_study(arguments.study)
    work = Path(arguments.work)
    lib = Path(arguments.lib) if arguments.lib else work / "lib"
    command = "irlpi " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    _, stages = characterise(kit, arguments.corner, names, study, work, lib, arguments.jobs, command)
    total = sum(seconds for _, seconds in stages.rows)
    print(f"irlpi char: done in {total:.1f} s", file=sys.stderr)
    return 0


def _bus(arguments):
    from irlpi.bus.run import build_and_run
    from irlpi.kit.paths import kit_from_environment
    from irlpi.study import read_study
    from irlpi.units import parse_quantity

    if arguments.return_lines != "none":
        raise IrlpiError(f"--return {arguments.return_lines}: return lines come with the RLC ladder of the "
                         f"second release; only none is built")
    if arguments.spacing and arguments.keep_pitch_of:
        raise IrlpiError("give --spacing or --keep-pitch-of, not both")
    if arguments.segments is not None and arguments.segments < 1:
        raise IrlpiError("--segments must be a positive count")
    if arguments.receiver_load <= 0:
        raise IrlpiError("--receiver-load must be a positive count of INVx1 inputs")
    study = read_study(arguments.study)
    kit = kit_from_environment(arguments.kit)

    def micrometres(text):
        return None if text is None else parse_quantity(text, "m") * 1e6

    options = argparse.Namespace(
        driver=arguments.driver, layer=arguments.layer, length_um=micrometres(arguments.length),
        width_um=micrometres(arguments.width), spacing_um=micrometres(arguments.spacing),
        keep_pitch_of_um=micrometres(arguments.keep_pitch_of), aggressors=arguments.aggressors,
        active=arguments.active, return_lines=arguments.return_lines,
        aggressor_driver=arguments.aggressor_driver, aggressor_candidates=study.aggressor_drivers,
        receiver=arguments.receiver, receiver_load=arguments.receiver_load, segments=arguments.segments,
        name=arguments.name)
    command = "irlpi " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    folder, record = build_and_run(kit, arguments.corner, Path(arguments.work), arguments.jobs, options, command)
    for direction, figures in record["quiet"].items():
        print(f"irlpi bus: quiet victim {direction}: delay {figures['delay']:.2f} ps, far end "
              f"{figures['far_delay']:.2f} ps, far-end slew {figures['far_slew']:.2f} ps, "
              f"{figures['crossings']} crossing(s)", file=sys.stderr)
    print(f"irlpi bus: {record['segments']} segments; wrote {folder / 'bus.json'}", file=sys.stderr)
    return 0


def _check_constraints(arguments):
    from irlpi.check.constraints import check_constraints, summary, write_rows
    from irlpi.kit.paths import kit_from_environment

    names = _cell_names(arguments)
    kit = kit_from_environment(arguments.kit)
    rows, run, bound = check_constraints(kit, arguments.corner, names, arguments.points, arguments.lib,
                                         arguments.work, arguments.jobs)
    path = write_rows(Path(arguments.work) / "check" / "constraints.csv", rows, run)
    for line in summary(rows):
        print(line)
    misses = [row for row in rows if not row.passed]
    for row in misses:
        print(f"miss: {row.cell} {row.figure} {row.pin} {row.table} {row.when} at {row.index_1:g}"
              f"{'' if row.index_2 is None else f', {row.index_2:g}'}: table {row.table_value:.4g} {row.unit}, "
              f"direct {row.direct:.4g} {row.unit}, error {row.error:+.4g} against {row.bound:.4g}")
    print(f"irlpi check constraints: {len(rows) - len(misses)} of {len(rows)} points within "
          f"{bound.error_pct:g} percent or {bound.error_ps:g} ps; run {run[0]}; wrote {path}", file=sys.stderr)
    return 1 if misses else 0


def parser():
    top = argparse.ArgumentParser(prog="irlpi", description="ASAP7 cell and bus wire models from ngspice")
    top.add_argument("--version", action="version", version=f"irlpi {__version__}")
    top.add_argument("--work", default="build/irlpi", help="work folder (default build/irlpi)")
    commands = top.add_subparsers(dest="command", required=True)

    char = commands.add_parser("char", help="characterise cells into Liberty")
    char.add_argument("--cells", nargs="+", metavar="CELL", help="cells of the cell table")
    char.add_argument("--all", action="store_true", help="every cell of the table that has timing arcs")
    char.add_argument("--corner", default="tt", help="kit corner (default tt)")
    char.add_argument("--kit", default="asap7", help="process kit (default asap7)")
    char.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: one per core)")
    char.add_argument("--study", default="study.toml", help="study domain (default study.toml)")
    char.add_argument("--lib", default=None, help="library folder (default WORK/lib)")
    char.set_defaults(run=_char)

    bus = commands.add_parser("bus", help="build the RC bus and run its quiet victim")
    bus.add_argument("--driver", required=True, metavar="CELL", help="release cell driving the victim")
    bus.add_argument("--layer", default="M7", help="routing layer (default M7)")
    bus.add_argument("--length", required=True, help="wire length with its unit, such as 300um")
    bus.add_argument("--width", default=None, help="wire width, one of the layer's width table (default minimum)")
    bus.add_argument("--spacing", default=None, help="edge spacing (default: the spacing table's for the width)")
    bus.add_argument("--keep-pitch-of", default=None, metavar="WIDTH",
                     help="keep the centre pitch of a bus of this width (the narrow-wire case)")
    bus.add_argument("--aggressors", type=int, default=8, help="aggressor wires, an even count (default 8)")
    bus.add_argument("--active", type=int, nargs="*", default=None, help="aggressors that switch, by index")
    bus.add_argument("--return", dest="return_lines", default="none", choices=("none", "sides", "grid"),
                     help="return conductors (default none)")
    bus.add_argument("--aggressor-driver", default=None, metavar="CELL", help="inverter on each aggressor")
    bus.add_argument("--receiver", default="INVx2_ASAP7_75t_R", metavar="CELL", help="inverter at each far end")
    bus.add_argument("--receiver-load", type=float, default=1.0, help="receiver load in INVx1 inputs (default 1)")
    bus.add_argument("--segments", type=int, default=None, help="fixed segment count, in place of refinement")
    bus.add_argument("--name", default=None, help="name of the bus folder")
    bus.add_argument("--corner", default="tt", help="kit corner (default tt)")
    bus.add_argument("--kit", default="asap7", help="process kit (default asap7)")
    bus.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: one per core)")
    bus.add_argument("--study", default="study.toml", help="study domain (default study.toml)")
    bus.set_defaults(run=_bus)

    check = commands.add_parser("check", help="the project's own checks")
    checks = check.add_subparsers(dest="check", required=True)
    constraints = checks.add_parser("constraints", help="constraint, pulse-width and energy tables against "
                                    "direct runs between grid points")
    constraints.add_argument("--cells", nargs="+", metavar="CELL", help="cells of the cell table")
    constraints.add_argument("--all", action="store_true", help="every cell of the table that has timing arcs")
    constraints.add_argument("--points", default="full", choices=("short", "full"),
                             help="checked point list (default full)")
    constraints.add_argument("--lib", default="lib", help="library folder holding CORNER/CELL.lib (default lib)")
    constraints.add_argument("--corner", default="tt", help="kit corner (default tt)")
    constraints.add_argument("--kit", default="asap7", help="process kit (default asap7)")
    constraints.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: one per core)")
    constraints.set_defaults(run=_check_constraints)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except IrlpiError as error:
        print(f"irlpi {arguments.command}: error: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print(f"irlpi {arguments.command}: stopped; finished points are kept in the cache", file=sys.stderr)
        return 130
