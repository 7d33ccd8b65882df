import math
import os
from concurrent.futures import ProcessPoolExecutor
from functools import partial
from pathlib import Path

from irlpi.bus.deck import victim_arc
from irlpi.char.cells import load_cells, select
from irlpi.char.delay import related_edge
from irlpi.check import write_csv
from irlpi.errors import InputError, IrlpiError
from irlpi.kit.liberty_header import read_header
from irlpi.reduce.driver import drive, measure_delay, measure_transition, read_driver
from irlpi.reduce.holding import QUIET_RAIL, holding_resistance
from irlpi.reduce.network import coupled_network, read_record, receiver_capacitance
from irlpi.reduce.opensta import clock_transition
from irlpi.reduce.playback import Row, judge, play_library

PICOSECOND = 1e-12
# quiet figures of a bus record, all in ps
NET_FIGURES = (("pin delay", "near_delay", "delay", "pin"),
               ("pin transition", "near_slew", "transition", "pin"),
               ("far delay", "far_delay", "delay", "far"),
               ("far transition", "far_slew", "transition", "far"))


def net_playback(kit, corner_name, record_path, lib_folder, work, jobs, bound):
    """The current-source driver of the record's victim cell on its coupled network, against the bus run.

    The driver is read back from the victim cell's written library at the bus
    deck's clock slew. The quiet aggressors hold their wires through their
    inverters' output resistance at the quiet rail, and every far end carries
    the receiver's input capacitance for the victim's edge.
    """
    record = read_record(record_path)
    quiet = quiet_figures(record, record_path)
    cells = load_cells()
    cell = select(cells, [record["victim_driver"]])[0]
    receiver = select(cells, [record["receiver"]])[0]
    arc = victim_arc(cell)
    holding = holding_resistance(kit, corner_name, work, record["aggressor_driver"], jobs)[QUIET_RAIL]
    folder = Path(lib_folder) / corner_name
    library = folder / f"{cell.name}.lib"
    kit_header = read_header(kit.liberty(corner_name))
    rows = []
    for direction in ("rise", "fall"):
        slew = clock_transition(kit_header, read_header(library), related_edge(arc, direction))
        network = coupled_network(record, holding, receiver_capacitance(folder, receiver.name, receiver.inputs[0],
                                                                        direction))
        driver = read_driver(library, cell.name, arc.pin, arc.related, arc.timing_type, direction, slew)
        response = drive(driver, network.conductance, network.capacitance, nodes=(0, network.far))
        nodes = {"pin": 0, "far": network.far}
        label = f"{arc.related} to {arc.pin} {arc.timing_type} on {Path(record_path).parent.name}"
        for figure, key, kind, where in NET_FIGURES:
            measure = measure_delay if kind == "delay" else measure_transition
            value = measure(driver, response, node=nodes[where]) / PICOSECOND
            reference = quiet[direction][key]
            error, limit, passed = judge(bound, reference, value)
            rows.append(Row(cell.name, label, direction, slew, None, figure, reference, value, error, limit, passed,
                            True, f"against ngspice of run {record['run']}"))
    return rows


def quiet_figures(record, path):
    """The record's quiet figures of both edges, refused unless each is a positive number."""
    quiet = record.get("quiet")
    if not isinstance(record.get("run"), str) or not isinstance(quiet, dict):
        raise InputError("bus record has no run name or no quiet figures", path)
    for direction in ("rise", "fall"):
        figures = quiet.get(direction)
        for _, key, _, _ in NET_FIGURES:
            value = figures.get(key) if isinstance(figures, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
                raise InputError(f"bus record quiet {direction} {key} is {value!r}, not a positive number", path)
    return quiet


def check_driver(kit, corner_name, lib_folder, names, records, work, jobs, bound):
    """Lumped playback of every named cell's library, then the net playback of every bus record."""
    paths = []
    for name in names:
        path = Path(lib_folder) / corner_name / f"{name}.lib"
        if not path.is_file():
            raise IrlpiError(f"no library of {name} at {corner_name} ({path})")
        paths.append(path)

    # a library a worker process
    workers = max(1, min(len(paths), jobs or len(os.sched_getaffinity(0))))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        played = list(pool.map(partial(play_library, bound=bound, off_grid=False), paths))
    rows = [row for found in played for row in found]
    for record in records:
        rows += net_playback(kit, corner_name, record, lib_folder, work, jobs, bound)
    return rows


def write_rows(path, rows):
    return write_csv(path, Row, rows)
