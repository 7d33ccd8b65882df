import math
from dataclasses import dataclass
from pathlib import Path

from irlpi.check import write_csv
from irlpi.errors import InputError, IrlpiError
from irlpi.reduce.net import FIGURES
from irlpi.reduce.run import METHODS, reduce_record, write_reduction

# the method held to the bound; the others are reported beside it
BOUNDED = "irlpi"
TEXTBOOK = "ceff_ramp_miller_1"


@dataclass(frozen=True)
class Row:
    """One figure of one method on one net and edge, in ps, against the transistor cell on the whole bus."""
    cell: str
    net: str
    length_um: float
    receiver_load: float
    edge: str
    method: str
    figure: str
    transistor: float
    value: float
    error: float
    limit: float
    passed: bool
    gate: bool
    held_out: bool


def net_rows(reduction, name, bound, held_out):
    """Rows of every method and figure of a reduction record; only irlpi's are gated."""
    rows = []
    for edge, result in _edges(reduction, name).items():
        truth = _figures(result, "ngspice", name, edge, FIGURES)
        for method in METHODS:
            values = _figures(result.get("figures"), method, name, edge, FIGURES if method == BOUNDED else ())
            for figure in FIGURES:
                if figure not in values:
                    continue
                error = values[figure] - truth[figure]
                limit = bound.limit(truth[figure], "ps")
                rows.append(Row(reduction["cell"], name, reduction["length_um"], reduction["receiver_load_inputs"],
                                edge, method, figure, truth[figure], values[figure], error, limit,
                                abs(error) <= limit, method == BOUNDED, held_out))
    return rows


def _edges(reduction, name):
    edges = reduction.get("edges")
    if not isinstance(edges, dict) or set(edges) != {"rise", "fall"}:
        raise IrlpiError(f"reduction of {name} does not hold both edges")
    return edges


def _figures(entries, key, name, edge, required):
    if not isinstance(entries, dict):
        raise IrlpiError(f"reduction of {name} {edge} has no figures")
    values = entries.get(key)
    if not isinstance(values, dict):
        raise IrlpiError(f"reduction of {name} {edge} has no {key} figures")
    for figure in required:
        if figure not in values:
            raise IrlpiError(f"reduction of {name} {edge} has no {key} {figure}")
    for figure, value in values.items():
        if figure in FIGURES and (isinstance(value, bool) or not isinstance(value, (int, float))
                                  or not (math.isfinite(value) and value > 0)):
            raise IrlpiError(f"reduction of {name} {edge} {key} {figure} is {value!r}, not a positive number")
    return values


def worst(rows, method=BOUNDED):
    """For each figure, the row of the method whose error takes the largest share of its bound."""
    chosen = {}
    for row in rows:
        if row.method != method:
            continue
        share = abs(row.error) / row.limit
        if row.figure not in chosen or share > chosen[row.figure][0]:
            chosen[row.figure] = (share, row)
    return [chosen[figure][1] for figure in FIGURES if figure in chosen]


def held_out_point(study, reduction):
    """Whether a reduced net lies at one of the study's held-out lengths or receiver loads."""
    return (reduction["length_um"] in study.held_out_lengths_um
            or reduction["receiver_load_inputs"] in study.held_out_receiver_loads)


def missing_held_out(study, reductions):
    """Held-out driver, length and load combinations that no reduction covers."""
    covered = {(item["cell"], item["length_um"], item["receiver_load_inputs"]) for item in reductions}
    return [(driver, length, load) for driver in study.drivers for length in study.held_out_lengths_um
            for load in study.held_out_receiver_loads if (driver, length, load) not in covered]


def check_pi_ceff(kit, corner_name, lib_folder, records, work, jobs, bound, study, command):
    """Reduce every bus record and hold irlpi's figures to the bound; gives rows, reductions and their paths."""
    rows, reductions, paths = [], [], []
    for record_path in records:
        record_path = Path(record_path)
        if not record_path.is_file():
            raise InputError("bus record not found; irlpi bus writes it", record_path)
        name = net_name(record_path)
        reduction = reduce_record(kit, corner_name, record_path, lib_folder, work, jobs, command)
        paths.append(write_reduction(work, name, reduction))
        reductions.append(reduction)
        rows += net_rows(reduction, name, bound, held_out_point(study, reduction))
    return rows, reductions, paths


def net_name(record_path):
    """A net's name: its bus folder for a bus.json, else the record file's own name."""
    record_path = Path(record_path)
    return record_path.parent.name if record_path.name == "bus.json" else record_path.stem


def write_rows(path, rows):
    return write_csv(path, Row, rows)
