import argparse
import math
import shlex
import sys
from pathlib import Path

from irlpi import __version__
from irlpi.errors import IrlpiError
from irlpi.kit.paths import BUILT_CORNERS

# fitted cross-sections, cached in the work folder once it is taken
SECTION_CACHE = "section"


def _command_line(arguments):
    return "irlpi " + " ".join(shlex.quote(word) for word in arguments.words)


def _folder(option, text):
    """The folder an option names; it may be made later, but no part of its path may be a file."""
    path = Path(text)
    for part in (path, *path.parents):
        if part.exists():
            if not part.is_dir():
                raise IrlpiError(f"{option} {text}: {part} is a file, not a folder")
            break
    return path


def _common(arguments):
    """Checks every command makes: worker count, corner and work folder."""
    from irlpi.kit.paths import built_corner

    if arguments.jobs is not None and arguments.jobs < 1:
        raise IrlpiError(f"--jobs {arguments.jobs}: give a positive count of ngspice workers")
    try:
        built_corner(arguments.corner)
    except IrlpiError as error:
        raise IrlpiError(f"--corner {arguments.corner}: {error}") from None
    return _folder("--work", arguments.work)


def _cell_names(arguments):
    from irlpi.char.cells import load_cells, select
    from irlpi.char.run import release_cells

    if bool(arguments.cells) == arguments.all:
        raise IrlpiError("give either --cells CELL... or --all")
    cells = load_cells()
    if arguments.all:
        return release_cells(cells)
    select(cells, arguments.cells)
    _once(arguments.cells)
    return arguments.cells


def _study(arguments):
    from irlpi.project import default_input
    from irlpi.study import read_study

    return read_study(arguments.study if arguments.study is not None else default_input("study.toml", "--study"))


def _kit(arguments, study=None):
    from irlpi.kit.paths import kit_from_environment
    from irlpi.study import check_layer

    kit = kit_from_environment(arguments.kit)
    if study is not None:
        check_layer(study, kit)
    return kit


def _hold(work):
    # taken once every argument has passed, before the first write into the work folder
    from irlpi.spice.workfolder import hold_work_folder

    hold_work_folder(work)


def _char(arguments):
    from irlpi.char.run import characterise

    work = _common(arguments)
    lib = _folder("--lib", arguments.lib) if arguments.lib else work / "lib"
    names = _cell_names(arguments)
    study = _study(arguments)
    kit = _kit(arguments, study)
    _hold(work)

    _, stages = characterise(kit, arguments.corner, names, study, work, lib, arguments.jobs,
                             _command_line(arguments))
    total = sum(seconds for _, seconds in stages.rows)
    print(f"irlpi char: done in {total:.1f} s", file=sys.stderr)
    return 0


def _bus_arguments(arguments):
    """Checks of the bus options that need no study; the wire sizes in micrometres."""
    from irlpi.bus.options import aggressor_count, aggressor_indices
    from irlpi.bus.record import plain_name
    from irlpi.bus.run import MAX_SEGMENTS
    from irlpi.units import parse_quantity

    if arguments.return_lines != "none":
        raise IrlpiError(f"--return {arguments.return_lines}: return lines come with the RLC ladder of the "
                         f"second release; only none is built")
    if arguments.spacing and arguments.keep_pitch_of:
        raise IrlpiError("give --spacing or --keep-pitch-of, not both")
    if arguments.segments is not None and not 1 <= arguments.segments <= MAX_SEGMENTS:
        raise IrlpiError(f"--segments {arguments.segments}: give a count from 1 to {MAX_SEGMENTS}, the most that "
                         f"the refinement settles at")
    if not math.isfinite(arguments.receiver_load):
        raise IrlpiError(f"--receiver-load {arguments.receiver_load}: give a finite count of INVx1 inputs")
    name = arguments.name
    if name is not None and not plain_name(name):
        raise IrlpiError(f"--name {name}: give one plain folder name, which is placed in WORK/bus")
    aggressor_count(arguments.aggressors)
    if arguments.active is not None:
        # the quiet bus holds every aggressor still, so a switching set is refused even when it is valid
        aggressor_indices(arguments.aggressors, arguments.active)
        raise IrlpiError("--active: irlpi bus runs the quiet victim with every aggressor held still; "
                         "give --active to irlpi sweep, which switches them")

    def micrometres(option):
        text = getattr(arguments, option)
        if text is None:
            return None
        try:
            return parse_quantity(text, "m") * 1e6
        except IrlpiError as error:
            raise IrlpiError(f"--{option.replace('_', '-')}: {error}") from None

    return {option: micrometres(option) for option in ("length", "width", "spacing", "keep_pitch_of")}


def _bus_domain(arguments, study, sizes):
    """Refuse bus options outside the study domain, naming its keys."""
    from irlpi.bus.domain import outside_domain

    found = outside_domain(study, length_um=sizes["length"], width_um=sizes["width"],
                           keep_pitch_of_um=sizes["keep_pitch_of"], receiver_load=arguments.receiver_load,
                           driver=arguments.driver, receiver=arguments.receiver,
                           aggressor_driver=arguments.aggressor_driver, layer=arguments.layer,
                           aggressors=arguments.aggressors)
    if found is None:
        return
    name, reason = found
    if name == "length_um":
        text = f"--length {arguments.length} ({sizes['length']:g} um)"
    elif name == "receiver_load":
        text = f"--receiver-load {arguments.receiver_load:g}"
    else:
        attribute = name.removesuffix("_um")
        text = f"--{attribute.replace('_', '-')} {getattr(arguments, attribute)}"
    raise IrlpiError(f"{text} {reason}")


def _bus(arguments):
    from irlpi.bus.geometry import build_bus
    from irlpi.bus.run import build_and_run
    from irlpi.kit.section import save_fits

    work = _common(arguments)
    sizes = _bus_arguments(arguments)
    study = _study(arguments)
    _bus_domain(arguments, study, sizes)
    kit = _kit(arguments, study)
    # width, spacing and context are checked against the kit's rules before the work folder is taken
    bus = build_bus(kit, study.layer, sizes["length"], sizes["width"], sizes["spacing"], arguments.aggressors,
                    sizes["keep_pitch_of"], arguments.context, work / SECTION_CACHE)
    _hold(work)
    save_fits(work / SECTION_CACHE)

    options = argparse.Namespace(
        driver=arguments.driver, return_lines=arguments.return_lines,
        aggressor_driver=arguments.aggressor_driver, aggressor_candidates=study.aggressor_drivers,
        receiver=arguments.receiver, receiver_load=arguments.receiver_load, segments=arguments.segments,
        name=arguments.name)
    folder, record = build_and_run(kit, arguments.corner, work, arguments.jobs, bus, options,
                                   _command_line(arguments))
    for edge, figures in record["quiet"].items():
        print(f"irlpi bus: quiet victim {edge}: delay {figures['delay']:.2f} ps, far end "
              f"{figures['far_delay']:.2f} ps, far-end slew {figures['far_slew']:.2f} ps, "
              f"{figures['crossings']} crossing(s)", file=sys.stderr)
    bus = record["bus"]
    print(f"irlpi bus: ground {bus['ground_ff_per_um']:.4g} fF/um, coupling {bus['coupling_ff_per_um']:.4g} fF/um "
          f"to each neighbour in context {bus['context']}, " + ("no fitted section" if bus["thickness_um"] is None
                                                                  else f"fitted metal thickness "
                                                                       f"{bus['thickness_um'] * 1e3:.1f} nm"),
          file=sys.stderr)
    print(f"irlpi bus: {record['segments']} segments; wrote {folder / 'bus.json'}", file=sys.stderr)
    return 0


def _sweep(arguments):
    from irlpi.bus.options import aggressor_indices
    from irlpi.sweep.curve import not_closed_note, parse_skew_range, parse_step, skew_list
    from irlpi.kit.section import save_fits
    from irlpi.sweep.run import read_bus_record, rebuilt_bus, run_line, sweep_cases

    work = _common(arguments)
    study = _study(arguments)
    skew = parse_skew_range(arguments.skew, tuple(value * 1e-12 for value in study.skew_ps), study.path)
    step = parse_step(arguments.step)
    if step != "auto":
        try:
            skew_list(*skew, step)
        except IrlpiError as error:
            raise IrlpiError(f"--step {arguments.step}: {error}") from None
    kit = _kit(arguments, study)
    # the bus record is read and its bus rebuilt from the kit before the work folder is taken
    path, record = read_bus_record(work, arguments.bus, study)
    if record["corner"] != arguments.corner:
        raise IrlpiError(f"--corner {arguments.corner}: bus {path.parent.name} was built at {record['corner']}")
    bus = rebuilt_bus(kit, record, path, work / SECTION_CACHE)
    active = None
    if arguments.active is not None:
        active = tuple(sorted(aggressor_indices(bus.wires - 1, arguments.active)))
    _hold(work)
    save_fits(work / SECTION_CACHE)

    options = argparse.Namespace(
        bus_path=path, bus_record=record, bus=bus, skew=skew, step=step, active=active,
        directions=(arguments.direction,) if arguments.direction else ("same", "opposite"),
        edges=(arguments.victim_edge,) if arguments.victim_edge else ("rise", "fall"))
    result = sweep_cases(kit, arguments.corner, work, arguments.jobs, options, _command_line(arguments))
    for case, path, summary in result.written:
        peak_skew, peak = summary.peak
        window = (f"window {summary.window[0] * 1e12:.1f} to {summary.window[1] * 1e12:.1f} ps"
                  if summary.window else "no point past 1 ps")
        print(f"irlpi sweep: {case.name}: peak delay change {peak * 1e12:+.2f} ps at {peak_skew * 1e12:g} ps, "
              f"{window}; wrote {path}", file=sys.stderr)
    for case, _, summary in result.written:
        if not summary.closed:
            print(f"irlpi sweep: {case.name}: {not_closed_note(summary)}", file=sys.stderr)
    print(run_line(result), file=sys.stderr)
    return 0


def _checked_lib(arguments, names):
    """The library folder to check, holding a library of every named cell at the corner."""
    from irlpi.project import default_input

    if arguments.lib is None:
        lib = default_input("lib", "--lib", folder=True)
    else:
        lib = Path(arguments.lib)
        if not lib.is_dir():
            raise IrlpiError(f"--lib {arguments.lib} is not a folder")
    for name in names:
        path = lib / arguments.corner / f"{name}.lib"
        if not path.is_file():
            raise IrlpiError(f"--lib {lib} holds no library of {name} at {arguments.corner} ({path})")
    return lib


def _once(cells):
    twice = sorted({name for name in cells if cells.count(name) > 1})
    if twice:
        raise IrlpiError(f"--cells names {', '.join(twice)} more than once")


def _libraries(arguments):
    """The library folder and the cells to check: those named, else every library at the corner."""
    _once(arguments.cells or [])
    lib = _checked_lib(arguments, arguments.cells or [])
    names = arguments.cells or sorted(path.stem for path in (lib / arguments.corner).glob("*.lib"))
    if not names:
        raise IrlpiError(f"--lib {lib} holds no library at {arguments.corner} ({lib / arguments.corner})")
    return lib, names


def _check_constraints(arguments):
    from irlpi.check.constraints import check_constraints, read_bound, summary, write_rows
    from irlpi.liberty.reader import read_library

    work = _common(arguments)
    names = _cell_names(arguments)
    lib = _checked_lib(arguments, names)
    # a garbled library or bounds file is refused before the work folder is taken
    for name in names:
        read_library(lib / arguments.corner / f"{name}.lib", whole=True)
    bound = read_bound()
    kit = _kit(arguments)
    _hold(work)

    rows, run, bound = check_constraints(kit, arguments.corner, names, arguments.points, lib, work,
                                         arguments.jobs, bound)
    path = write_rows(work / "check" / "constraints.csv", rows, run)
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


def _check_currents(arguments):
    from irlpi.check.constraints import read_bound
    from irlpi.check.currents import check_currents, require_sta, summary, write_rows

    work = _common(arguments)
    lib, names = _libraries(arguments)
    # a missing or garbled bounds file and a missing sta are refused before the work folder is taken
    bound = read_bound()
    require_sta()
    _hold(work)

    rows, seconds, bound = check_currents(lib, arguments.corner, names, work, bound)
    path = write_rows(work / "check" / "currents.csv", rows)
    for line in summary(rows):
        print(line)
    misses = [row for row in rows if not row.passed]
    for row in misses:
        where = "" if row.slew is None else f" at {row.slew:g} ps and {row.load:g} fF"
        figures = "" if row.error is None else (f": error {row.error:+.4g} {row.unit} against "
                                                f"{row.bound:.4g} {row.unit}")
        print(f"miss: {row.cell} {row.related} to {row.pin} {row.edge} {row.part}{where}{figures}"
              f"{'; ' if row.reason else ''}{row.reason}")
    print(f"irlpi check currents: {len(rows) - len(misses)} of {len(rows)} rows pass, {len(names)} "
          f"{'library' if len(names) == 1 else 'libraries'} in {sum(seconds.values()):.1f} s; wrote {path}", file=sys.stderr)
    return 1 if misses else 0


def _check_leakage(arguments):
    from irlpi.check.constraints import read_bound
    from irlpi.char.cells import load_cells, select
    from irlpi.check.leakage import AGREEMENT_PCT, check_leakage, worst_rows, write_rows, written_leakage
    from irlpi.liberty.reader import read_library

    work = _common(arguments)
    lib, names = _libraries(arguments)
    # unknown cells, a garbled library or bounds file are refused before the work folder is taken
    select(load_cells(), names)
    for name in names:
        written_leakage(read_library(lib / arguments.corner / f"{name}.lib", whole=True), name)
    bound = read_bound()
    kit = _kit(arguments)
    _hold(work)

    rows = check_leakage(kit, arguments.corner, lib, names, work, arguments.jobs, bound)
    path = write_rows(work / "check" / "leakage.csv", rows)
    for row in worst_rows(rows):
        error = "" if row.error_pct is None else f"{row.error_pct:+.2f} percent"
        print(f"{row.cell}: worst {row.when} {error}")
    misses = [row for row in rows if not row.passed]
    for row in misses:
        figures = "" if row.error_pct is None else (f": written {row.written_pw:.4g} pW, resolved "
                                                    f"{(row.klu_pw + row.sparse_pw) / 2:.4g} pW, error "
                                                    f"{row.error_pct:+.2f} percent")
        print(f"miss: {row.cell} {row.when}{figures}{'; ' if row.reason else ''}{row.reason}")
    print(f"irlpi check leakage: {len(rows) - len(misses)} of {len(rows)} figures within {bound.error_pct:g} "
          f"percent of DC points whose two solvers agree within {AGREEMENT_PCT:g} percent; wrote {path}",
          file=sys.stderr)
    return 1 if misses else 0


def _check_driver(arguments):
    from irlpi.check.constraints import read_bound
    from irlpi.check.driver import check_driver, write_rows
    from irlpi.liberty.reader import read_library
    from irlpi.reduce.playback import worst
    from irlpi.sweep.run import read_bus_record

    work = _common(arguments)
    lib, names = _libraries(arguments)
    # a garbled library is refused with file and line before the work folder is taken
    for name in names:
        read_library(lib / arguments.corner / f"{name}.lib", whole=True)
    records = [read_bus_record(work, name)[0] for name in arguments.bus or []]
    bound = read_bound()
    kit = _kit(arguments)
    _hold(work)

    rows = check_driver(kit, arguments.corner, lib, names, records, work, arguments.jobs, bound)
    path = write_rows(work / "check" / "driver.csv", rows)
    for row in worst(rows):
        error = "no figure" if row.error is None else f"{row.error:+8.3f} ps"
        print(f"{row.cell:22} {row.arc:40} {row.edge:4} {row.figure:15} {error} of {row.bound:6.3f} "
              f"at {row.slew:g} ps{'' if row.load is None else f' and {row.load:g} fF'}")
    for row in rows:
        if not row.gate and row.note and row.driver_value is None:
            print(f"{row.cell:22} {row.arc:40} {row.edge:4} {row.note}")
    misses = [row for row in rows if row.gate and not row.passed]
    for row in misses:
        figures = "no figure" if row.error is None else f"error {row.error:+.4g} ps against {row.bound:.4g} ps"
        print(f"miss: {row.cell} {row.arc} {row.edge} {row.figure} at {row.slew:g} ps"
              f"{'' if row.load is None else f' and {row.load:g} fF'}: {figures}{'; ' if row.note else ''}{row.note}")
    gated = [row for row in rows if row.gate]
    print(f"irlpi check driver: {len(gated) - len(misses)} of {len(gated)} figures within {bound.error_pct:g} "
          f"percent or {bound.error_ps:g} ps; wrote {path}", file=sys.stderr)
    return 1 if misses else 0


def _records(arguments, work):
    """Bus records named by --record and --bus, each read and checked before the work folder is taken."""
    from irlpi.reduce.network import read_record
    from irlpi.sweep.run import read_bus_record

    paths = [Path(path) for path in arguments.record or []]
    for path in paths:
        read_record(path)
    paths += [read_bus_record(work, name)[0] for name in arguments.bus or []]
    if not paths:
        paths = [read_bus_record(work)[0]]
    return paths


def _reduce(arguments):
    from irlpi.check.pi_ceff import net_name
    from irlpi.reduce.run import reduce_record, write_reduction

    work = _common(arguments)
    lib = _checked_lib(arguments, [])
    records = _records(arguments, work)
    kit = _kit(arguments)
    _hold(work)
    for path in records:
        reduction = reduce_record(kit, arguments.corner, path, lib, work, arguments.jobs, _command_line(arguments))
        written = write_reduction(work, net_name(path), reduction)
        for edge, result in reduction["edges"].items():
            pi, ceff, ours = result["pi"]["coupled"], result["ceff"]["coupled"], result["figures"]["irlpi"]
            print(f"{net_name(path)} {edge}: pi {pi['near_ff']:.2f} fF, {pi['resistance_ohm']:.0f} ohm, "
                  f"{pi['far_ff']:.2f} fF; Ceff {ceff['ceff_ff']:.2f} fF in {ceff['steps']} steps; driver pin "
                  f"{ours['pin_delay_ps']:.1f} ps, {ours['pin_transition_ps']:.1f} ps; far end "
                  f"{ours['far_delay_ps']:.1f} ps, {ours['far_transition_ps']:.1f} ps")
        print(f"irlpi reduce: wrote {written}", file=sys.stderr)
    return 0


def _check_pi_ceff(arguments):
    from irlpi.check.constraints import read_bound
    from irlpi.check.pi_ceff import BOUNDED, TEXTBOOK, check_pi_ceff, missing_held_out, worst, write_rows

    work = _common(arguments)
    lib = _checked_lib(arguments, [])
    records = _records(arguments, work)
    bound = read_bound(section="pi_ceff")
    study = _study(arguments)
    kit = _kit(arguments)
    _hold(work)

    rows, reductions, _ = check_pi_ceff(kit, arguments.corner, lib, records, work, arguments.jobs, bound, study,
                                        _command_line(arguments))
    path = write_rows(work / "check" / "pi_ceff.csv", rows)
    for method in (BOUNDED, TEXTBOOK):
        for row in worst(rows, method):
            print(f"{method:20} worst {row.figure:18} {row.error:+8.2f} ps of {row.limit:6.2f} on {row.net} "
                  f"{row.edge} ({row.value:.1f} against {row.transistor:.1f} ps)")
    misses = [row for row in rows if row.gate and not row.passed]
    for row in misses:
        print(f"miss: {row.net} {row.edge} {row.figure}: {row.value:.2f} ps against {row.transistor:.2f} ps, "
              f"error {row.error:+.2f} ps beyond {row.limit:.2f} ps")
    absent = missing_held_out(study, reductions) if arguments.held_out else []
    for driver, length, load in absent:
        print(f"miss: held-out net {driver} at {length:g} um and {load:g} receiver loads was not checked")
    played = _linear_playback(arguments, kit, lib, records, work, bound) if arguments.playback else True
    gated = [row for row in rows if row.gate]
    print(f"irlpi check pi-ceff: {len(gated) - len(misses)} of {len(gated)} figures of {len(reductions)} nets "
          f"within {bound.error_pct:g} percent or {bound.error_ps:g} ps; wrote {path}", file=sys.stderr)
    return 1 if misses or absent or not played else 0


def _linear_playback(arguments, kit, lib, records, work, bound):
    """The reduction's linear decks in ngspice against numpy and the transistor cell; whether all held."""
    from irlpi.check import write_csv
    from irlpi.reduce.linear import Row, disagreements, play_record

    rows = []
    for record in records:
        rows += play_record(kit, arguments.corner, record, lib, work, arguments.jobs, bound)
    path = write_csv(work / "check" / "pi_ceff_playback.csv", Row, rows)
    apart = disagreements(rows)
    misses = [row for row in rows if row.gate and not row.passed]
    largest = max(rows, key=lambda row: abs(row.difference) / row.tolerance)
    print(f"playback: {len(rows)} figures of {len(records)} nets, ngspice against numpy at most "
          f"{largest.difference:+.4f} ps ({largest.net} {largest.edge} {largest.deck} {largest.figure})")
    for row in apart:
        print(f"miss: playback {row.net} {row.edge} {row.deck} {row.figure}: ngspice {row.ngspice:.4f} ps against "
              f"numpy {row.numpy:.4f} ps, beyond {row.tolerance:.4f} ps")
    for row in misses:
        print(f"miss: playback {row.net} {row.edge} {row.deck} {row.figure}: {row.ngspice:.2f} ps against the "
              f"transistor cell's {row.transistor:.2f} ps, beyond {row.limit:.2f} ps")
    print(f"irlpi check pi-ceff: wrote {path}", file=sys.stderr)
    return not apart and not misses


def _work_option(parser):
    # suppressed when absent, so that the form irlpi --work DIR COMMAND keeps its value
    parser.add_argument("--work", default=argparse.SUPPRESS,
                        help="work folder (default build/irlpi under the current folder)")


def _run_options(parser, study=True):
    built = ", ".join(BUILT_CORNERS)
    parser.add_argument("--corner", default="tt", help=f"kit corner, built so far: {built} (default tt)")
    parser.add_argument("--kit", default="asap7", help="process kit (default asap7)")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: one per core)")
    if study:
        parser.add_argument("--study", default=None,
                            help="study domain (default study.toml of the project root)")
    _work_option(parser)


def parser():
    top = argparse.ArgumentParser(prog="irlpi", description="ASAP7 cell and bus wire models from ngspice")
    top.add_argument("--version", action="version", version=f"irlpi {__version__}")
    top.add_argument("--work", default="build/irlpi", help="work folder (default build/irlpi under the current "
                     "folder); it may also follow the command")
    commands = top.add_subparsers(dest="command", required=True)

    char = commands.add_parser("char", help="characterise cells into Liberty")
    char.add_argument("--cells", nargs="+", metavar="CELL", help="cells of the cell table")
    char.add_argument("--all", action="store_true", help="every cell of the table that has timing arcs")
    char.add_argument("--lib", default=None, help="library folder (default WORK/lib)")
    _run_options(char)
    char.set_defaults(run=_char)

    bus = commands.add_parser("bus", help="build the RC bus and run its quiet victim")
    bus.add_argument("--driver", required=True, metavar="CELL", help="release cell driving the victim, one of "
                     "domain.drivers of the study")
    bus.add_argument("--layer", default=None, help="routing layer (default domain.layer of the study)")
    bus.add_argument("--length", required=True, help="wire length with its unit, such as 300um, within the "
                     "study's lengths")
    bus.add_argument("--width", default=None, help="wire width, one of the layer's width table (default minimum)")
    bus.add_argument("--spacing", default=None, help="edge spacing (default: the spacing table's for the width)")
    bus.add_argument("--keep-pitch-of", default=None, metavar="WIDTH",
                     help="keep the centre pitch of a bus of this width (the narrow-wire case)")
    bus.add_argument("--context", default="M6/M8",
                     help="coupling context, layer below/layer above, none for an open side (default M6/M8)")
    bus.add_argument("--aggressors", type=int, default=8, help="aggressor wires, an even count (default 8)")
    bus.add_argument("--active", type=int, nargs="*", default=None,
                     help="refused: irlpi bus holds every aggressor still; irlpi sweep takes --active")
    bus.add_argument("--return", dest="return_lines", default="none", choices=("none", "sides", "grid"),
                     help="return conductors (default none)")
    bus.add_argument("--aggressor-driver", default=None, metavar="CELL", help="inverter on each aggressor")
    bus.add_argument("--receiver", default="INVx2_ASAP7_75t_R", metavar="CELL", help="inverter at each far end")
    bus.add_argument("--receiver-load", type=float, default=1.0, help="receiver load in INVx1 inputs (default 1)")
    bus.add_argument("--segments", type=int, default=None, help="fixed segment count, in place of refinement")
    bus.add_argument("--name", default=None, help="name of the bus folder in WORK/bus")
    _run_options(bus)
    bus.set_defaults(run=_bus)

    reduce = commands.add_parser("reduce", help="pi model and Ceff of bus nets, with the figures of irlpi's driver "
                                 "and of the usual model")
    _reduce_options(reduce)
    reduce.set_defaults(run=_reduce)

    sweep = commands.add_parser("sweep", help="run the bus over aggressor skew")
    sweep.add_argument("--bus", default=None, metavar="NAME",
                       help="bus folder in WORK/bus (default: the one irlpi bus wrote last)")
    sweep.add_argument("--skew", required=True, help="skew range with units, low:high, such as -100ps:200ps; "
                       "a positive skew switches the aggressors later than the victim clock")
    sweep.add_argument("--step", default="auto", help="skew step with its unit, or auto for half the delay of "
                       "an INVx1 into one INVx1 (default auto)")
    sweep.add_argument("--direction", default=None, choices=("same", "opposite"),
                       help="aggressor edge against the victim's (default both)")
    sweep.add_argument("--victim-edge", default=None, choices=("rise", "fall"), help="victim edge (default both)")
    sweep.add_argument("--active", type=int, nargs="+", default=None, metavar="WIRE",
                       help="aggressors that switch, by wire index (default all); the others are held")
    _run_options(sweep)
    sweep.set_defaults(run=_sweep)

    check = commands.add_parser("check", help="the project's own checks")
    _work_option(check)
    checks = check.add_subparsers(dest="check", required=True)
    constraints = checks.add_parser("constraints", help="constraint, pulse-width and energy tables against "
                                    "direct runs between grid points")
    constraints.add_argument("--cells", nargs="+", metavar="CELL", help="cells of the cell table")
    constraints.add_argument("--all", action="store_true", help="every cell of the table that has timing arcs")
    constraints.add_argument("--points", default="full", choices=("short", "full"),
                             help="checked point list (default full)")
    constraints.add_argument("--lib", default=None, help="library folder holding CORNER/CELL.lib "
                             "(default lib of the project root)")
    _run_options(constraints, study=False)
    constraints.set_defaults(run=_check_constraints)

    currents = checks.add_parser("currents", help="output current vectors: charge of every vector, and OpenSTA "
                                 "ccs_ceff against the delay table at one point of each arc")
    _library_options(currents, "check")
    currents.add_argument("--corner", default="tt", help=f"kit corner, built so far: {', '.join(BUILT_CORNERS)} "
                          f"(default tt)")
    _work_option(currents)
    currents.set_defaults(run=_check_currents, jobs=None)

    leakage = checks.add_parser("leakage", help="every written leakage_power state against DC points that "
                                "KLU and Sparse resolve alike, on the cell with its resistors scaled up")
    _library_options(leakage, "check")
    _run_options(leakage, study=False)
    leakage.set_defaults(run=_check_leakage)

    driver = checks.add_parser("driver", help="the current-source driver read back from the library, into every "
                               "table load and on the coupled network of a bus against its ngspice run")
    _library_options(driver, "play back")
    driver.add_argument("--bus", nargs="+", metavar="NAME", help="buses of the work folder to play back on")
    _run_options(driver, study=False)
    driver.set_defaults(run=_check_driver)

    pi_ceff = checks.add_parser("pi-ceff", help="irlpi's reduction against the transistor cell on the whole bus, "
                                "with the usual model's figures beside")
    _reduce_options(pi_ceff, study=True)
    pi_ceff.add_argument("--held-out", action="store_true", help="fail unless the records cover every held-out "
                         "driver, length and receiver load of the study")
    pi_ceff.add_argument("--playback", action="store_true", help="also run the reduction's linear decks in "
                         "ngspice, against numpy and the transistor cell")
    pi_ceff.set_defaults(run=_check_pi_ceff)
    return top


def _library_options(parser, verb):
    parser.add_argument("--cells", nargs="+", metavar="CELL",
                        help=f"cells to {verb} (default every library in the folder at the corner)")
    parser.add_argument("--lib", default=None, help="library folder holding CORNER/CELL.lib "
                        "(default lib of the project root)")


def _reduce_options(parser, study=False):
    parser.add_argument("--bus", nargs="+", metavar="NAME", help="buses of the work folder (default the latest)")
    parser.add_argument("--record", nargs="+", metavar="PATH", help="bus.json files written by irlpi bus")
    parser.add_argument("--lib", default=None, help="library folder holding CORNER/CELL.lib "
                        "(default lib of the project root)")
    _run_options(parser, study=study)


def _joined_ranges(words):
    """--skew -100ps:200ps as --skew=-100ps:200ps, which argparse would read as a second option."""
    joined = []
    index = 0
    while index < len(words):
        if words[index] in ("--skew", "--step") and index + 1 < len(words) and words[index + 1].startswith("-"):
            joined.append(f"{words[index]}={words[index + 1]}")
            index += 2
            continue
        joined.append(words[index])
        index += 1
    return joined


def main(argv=None):
    from irlpi.spice.runner import Terminated, end_runs_on_sigterm

    words = sys.argv[1:] if argv is None else list(argv)
    arguments = parser().parse_args(_joined_ranges(words))
    arguments.words = words
    restore = end_runs_on_sigterm()
    try:
        return arguments.run(arguments)
    except IrlpiError as error:
        print(f"irlpi {arguments.command}: error: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print(f"irlpi {arguments.command}: stopped; finished points are kept in the cache", file=sys.stderr)
        return 130
    except Terminated:
        print(f"irlpi {arguments.command}: stopped by SIGTERM; finished points are kept in the cache",
              file=sys.stderr)
        return 143
    finally:
        restore()
