import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from irlpi.bus.domain import checked_run_setup
from irlpi.bus.geometry import Bus
from irlpi.bus.ladder import ladder_totals
from irlpi.bus.record import load_record
from irlpi.bus.run import grounded
from irlpi.errors import InputError, IrlpiError
from irlpi.kit.liberty_header import read_header
from irlpi.liberty.reader import read_library

RECORD_KEYS = ("bus", "segments", "corner", "victim_driver", "aggressor_driver", "receiver", "receiver_load_f",
               "return")
CAPACITANCE_CHOICES = ("rise", "fall", "average")


@dataclass(frozen=True)
class Network:
    """Nodal matrices of a linear RC network.

    Node 0 is the victim driver pin and the victim's nodes run from 0 to far,
    near end to far end. Every other node follows. The driver is not part of
    the network, and a solver adds it at node 0.
    """
    label: str
    names: tuple
    conductance: np.ndarray
    capacitance: np.ndarray
    far: int
    # series resistance of the victim wire, for time step estimates
    wire_ohm: float

    def index(self, name):
        try:
            return self.names.index(name)
        except ValueError:
            raise IrlpiError(f"{self.label} has no node {name}") from None


# bus record

def read_record(path):
    """A bus.json written by irlpi bus, refused when missing, garbled or short of what the network needs."""
    path = Path(path)
    if not path.is_file():
        raise InputError("bus record not found; irlpi bus writes it", path)
    record = load_record(path, RECORD_KEYS)

    if record["return"] != "none":
        raise InputError(f"bus record has return {record['return']!r}; the network models no return conductor",
                         path)
    checked_run_setup(record, path)
    _positive(record, "receiver_load_f", path, allow_zero=True)
    record_bus(record, path)
    return record


def record_bus(record, path=None):
    """The Bus of a record, from its stored figures alone."""
    stored = record.get("bus")
    if not isinstance(stored, dict):
        raise InputError("bus record has no bus entry", path)
    names = [field.name for field in dataclasses.fields(Bus)]
    missing = [name for name in names if name not in stored]
    if missing:
        raise InputError(f"bus record's bus entry has no {', '.join(missing)}", path)
    values = {name: stored[name] for name in names}

    for name in ("wires", "victim", "layer_number"):
        if not isinstance(values[name], int) or isinstance(values[name], bool):
            raise InputError(f"bus record bus.{name} {values[name]!r} is not a whole number", path)
    if values["wires"] < 1 or values["wires"] % 2 == 0 or values["victim"] != values["wires"] // 2:
        raise InputError(f"bus record has {values['wires']} wires with the victim at {values['victim']}; "
                         f"a bus has an odd count with the victim in the middle", path)
    for name in ("length_um", "resistance_ohm_per_um", "ground_ff_per_um"):
        _positive(stored, name, path, prefix="bus.")
    _section_entry(stored, path)
    _positive(stored, "coupling_ff_per_um", path, prefix="bus.", allow_zero=values["wires"] == 1)
    return Bus(**values)


def _section_entry(stored, path):
    """A fitted section, or none at all: thickness and permittivity positive, each height positive or open."""
    names = ("thickness_um", "below_um", "above_um", "permittivity")
    if all(stored[name] is None for name in names):
        return
    for name in ("thickness_um", "permittivity"):
        _positive(stored, name, path, prefix="bus.")
    for name in ("below_um", "above_um"):
        if stored[name] is not None:
            _positive(stored, name, path, prefix="bus.")


def _positive(entries, name, path, prefix="", allow_zero=False):
    value = entries[name]
    good = (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
            and (value >= 0 if allow_zero else value > 0))
    if not good:
        kind = "a number of at least 0" if allow_zero else "a positive number"
        raise InputError(f"bus record {prefix}{name} {value!r} is not {kind}", path)
    return value


# receiver input

def receiver_capacitance(library_folder, cell, pin, choice):
    """Input capacitance of a receiver pin in farads from the cell's Liberty file in library_folder."""
    if choice not in CAPACITANCE_CHOICES:
        raise IrlpiError(f"receiver capacitance choice {choice!r} is not one of {', '.join(CAPACITANCE_CHOICES)}")
    path = Path(library_folder) / f"{cell}.lib"
    library = read_library(path)
    group = library.pin(cell, pin)
    values = {}
    for edge in ("rise", "fall"):
        attribute = group.attribute(f"{edge}_capacitance")
        if attribute is None:
            raise InputError(f"pin {pin} of {cell} has no {edge}_capacitance", path, group.line)
        try:
            values[edge] = float(attribute.value)
        except (TypeError, ValueError):
            raise InputError(f"{edge}_capacitance of pin {pin} is not a number", path, attribute.line) from None
    value = (values["rise"] + values["fall"]) / 2 if choice == "average" else values[choice]
    return value * read_header(path).capacitance_unit


# networks

def coupled_network(record, holding_ohm, receiver_f, segments=None):
    """Every wire of the bus as pi sections, aggressors held at their near ends and far ends loaded."""
    if not (math.isfinite(holding_ohm) and holding_ohm > 0):
        raise IrlpiError(f"holding resistance must be positive, not {holding_ohm}")
    bus = record_bus(record)
    segments = record["segments"] if segments is None else segments
    label = f"coupled {record['victim_driver']} bus, {bus.wires} wires, {segments} segments"
    return _ladder_network(label, bus, segments, holding_ohm, receiver_f)


def grounded_network(record, receiver_f, miller=1.0, segments=None):
    """The victim wire alone, its coupling to both neighbours grounded at a Miller factor."""
    if not (math.isfinite(miller) and miller >= 0):
        raise IrlpiError(f"Miller factor must not be negative, not {miller}")
    bus = grounded(record_bus(record), miller)
    segments = record["segments"] if segments is None else segments
    label = f"grounded {record['victim_driver']} victim, Miller {miller:g}, {segments} segments"
    return _ladder_network(label, bus, segments, None, receiver_f)


def _ladder_network(label, bus, segments, holding_ohm, receiver_f):
    if not isinstance(segments, int) or isinstance(segments, bool) or segments < 1:
        raise IrlpiError(f"segments must be a whole number of at least 1, not {segments!r}")
    if not (math.isfinite(receiver_f) and receiver_f >= 0):
        raise IrlpiError(f"receiver capacitance must not be negative, not {receiver_f}")
    totals = ladder_totals(bus)
    section_ohm = totals["resistance_ohm"] / segments
    ground = totals["ground_f"] / segments
    coupling = totals["coupling_f"] / segments

    # victim first, then the others in wire order
    order = [bus.victim] + [wire for wire in range(bus.wires) if wire != bus.victim]
    names = [_node_name(wire, point, segments) for wire in order for point in range(segments + 1)]
    position = {wire: rank * (segments + 1) for rank, wire in enumerate(order)}
    count = len(names)
    conductance = np.zeros((count, count))
    capacitance = np.zeros((count, count))

    def stamp(matrix, first, second, value):
        matrix[first, first] += value
        matrix[second, second] += value
        matrix[first, second] -= value
        matrix[second, first] -= value

    for wire in order:
        start = position[wire]
        for section in range(segments):
            stamp(conductance, start + section, start + section + 1, 1.0 / section_ohm)
        for point in range(segments + 1):
            share = 0.5 if point in (0, segments) else 1.0
            capacitance[start + point, start + point] += share * ground
            if wire + 1 < bus.wires and coupling > 0:
                stamp(capacitance, start + point, position[wire + 1] + point, share * coupling)
        capacitance[start + segments, start + segments] += receiver_f
        if wire != bus.victim:
            conductance[start, start] += 1.0 / holding_ohm
    return Network(label, tuple(names), conductance, capacitance, segments, totals["resistance_ohm"])


def _node_name(wire, point, segments):
    # the names of ladder_subcircuit, so a deck of the same bus can be read against the network
    if point == 0:
        return f"n{wire}"
    if point == segments:
        return f"f{wire}"
    return f"w{wire}_{point}"
