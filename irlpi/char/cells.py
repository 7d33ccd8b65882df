import copy
import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from irlpi.char.logic import LogicError, evaluate, names
from irlpi.errors import InputError

TABLE = Path(__file__).with_name("cells.toml")
KINDS = ("flip_flop", "latch", "clock_gate", "combinational")
SEQUENTIAL = ("flip_flop", "latch", "clock_gate")
TIMING_TYPES = ("rising_edge", "falling_edge", "combinational")
SENSES = ("positive_unate", "negative_unate", "non_unate")
# the clock level at which the storage follows its data, and the edge that closes it
TRANSPARENT = {"flip_flop": None, "latch": 1, "clock_gate": 0}
CLOSING = {"flip_flop": "rise", "latch": "fall", "clock_gate": "rise"}
NODE_NAME = re.compile(r"[A-Za-z0-9_]+")


@dataclass(frozen=True)
class Condition:
    inputs: dict
    storage: int | str | None
    power: bool = True


@dataclass(frozen=True)
class Start:
    """The input levels and the stored level that a run starts from."""
    levels: tuple
    storage: int

    @classmethod
    def of(cls, levels, storage):
        return cls(tuple(sorted(levels.items())), storage)

    @property
    def inputs(self):
        return dict(self.levels)

    @property
    def label(self):
        return " ".join(f"{pin}={level}" for pin, level in self.levels) + f" S={self.storage}"


@dataclass(frozen=True)
class Arc:
    pin: str
    related: str
    timing_type: str
    sense: str
    rise: tuple
    fall: tuple


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    storage: str | None
    output_ps_per_ff: float
    pins: dict
    arcs: tuple
    side_states: dict
    groups: dict
    output: str | None = None
    clock: str | None = None
    data: str | None = None
    # extra constraint slews in ps, by pin and kind
    grids: dict = field(default_factory=dict)

    @property
    def inputs(self):
        return [pin for pin, spec in self.pins.items() if spec["direction"] == "input"]

    @property
    def outputs(self):
        return [pin for pin, spec in self.pins.items() if spec["direction"] == "output"]

    @property
    def data_pins(self):
        return names(self.data) if self.data else []

    @property
    def closing(self):
        return CLOSING.get(self.kind)


def load_cells(path=TABLE):
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            raw = tomllib.load(stream)
    except FileNotFoundError:
        raise InputError("cell table not found", path) from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"cell table is not valid TOML ({error})", path) from None

    cells = {}
    for name, entry in raw.items():
        if not isinstance(entry, dict):
            raise InputError(f"'{name}' is not a table", path)
        merged = entry
        if "like" in entry:
            base = raw.get(entry["like"])
            if base is None or "like" in base:
                raise InputError(f"{name}: like = '{entry['like']}' names no base cell", path)
            merged = copy.deepcopy(base)
            merged.update({key: value for key, value in entry.items() if key != "like"})
        cells[name] = _cell(name, merged, path)
    return cells


def _cell(name, entry, path):
    def need(key, kind):
        if key not in entry:
            raise InputError(f"{name}: '{key}' is missing", path)
        if not isinstance(entry[key], kind):
            raise InputError(f"{name}: '{key}' has the wrong type", path)
        return entry[key]

    known = {"kind", "storage", "output", "output_ps_per_ff", "sequential", "pins", "arcs", "side_states",
             "ff", "latch", "clock_gate", "constraint_grid"}
    unknown = sorted(set(entry) - known)
    if unknown:
        raise InputError(f"{name}: unknown keys {', '.join(unknown)}", path)
    kind = need("kind", str)
    if kind not in KINDS:
        raise InputError(f"{name}: kind '{kind}' is not one of {', '.join(KINDS)}", path)
    pins = need("pins", dict)
    for pin, spec in pins.items():
        if spec.get("direction") not in ("input", "output"):
            raise InputError(f"{name}: pin {pin} needs direction input or output", path)
    inputs = [pin for pin, spec in pins.items() if spec["direction"] == "input"]
    speed = need("output_ps_per_ff", (int, float))
    if speed <= 0:
        raise InputError(f"{name}: output_ps_per_ff must be positive", path)

    storage = output = clock = data = None
    if kind in SEQUENTIAL:
        storage = need("storage", str)
        if not NODE_NAME.fullmatch(storage):
            raise InputError(f"{name}: storage = '{storage}' is not a node name", path)
        output = need("output", str)
        sequential = need("sequential", dict)
        clock, data = sequential.get("clock"), sequential.get("data")
        if clock not in inputs:
            raise InputError(f"{name}: sequential.clock must name an input", path)
        if not isinstance(data, str) or not names(data) or not set(names(data)) <= set(inputs) - {clock}:
            raise InputError(f"{name}: sequential.data must be a function of the other inputs", path)
        if not set(names(output)) <= set(inputs) | {"S"}:
            raise InputError(f"{name}: output may name the inputs and S (the stored level) only", path)
        for expression in (data, output):
            try:
                evaluate(expression, {pin: 0 for pin in inputs} | {"S": 0})
            except LogicError as error:
                raise InputError(f"{name}: {error}", path) from None

    arcs = []
    for arc in entry.get("arcs", []):
        for key in ("pin", "related", "type", "sense", "rise", "fall"):
            if key not in arc:
                raise InputError(f"{name}: an arc lacks '{key}'", path)
        if arc["pin"] not in pins or arc["related"] not in pins:
            raise InputError(f"{name}: arc {arc['related']} to {arc['pin']} names an unknown pin", path)
        if arc["type"] not in TIMING_TYPES or arc["sense"] not in SENSES:
            raise InputError(f"{name}: arc {arc['related']} to {arc['pin']} has an unknown type or sense",
                             path)
        arcs.append(Arc(arc["pin"], arc["related"], arc["type"], arc["sense"],
                        _conditions(name, arc["rise"], inputs, path, storage),
                        _conditions(name, arc["fall"], inputs, path, storage)))

    side_states = {}
    for pin, states in need("side_states", dict).items():
        if pin not in inputs:
            raise InputError(f"{name}: side states of {pin}, which is not an input", path)
        if not states:
            raise InputError(f"{name}: no side state for {pin}", path)
        side_states[pin] = _conditions(name, states, inputs, path, storage)
    missing = [pin for pin in inputs if pin not in side_states]
    if missing:
        raise InputError(f"{name}: no side states for {', '.join(missing)}", path)

    groups = {key: entry[key] for key in ("ff", "latch", "clock_gate") if key in entry}
    grids = _grids(name, entry.get("constraint_grid", []), set(names(data)) if data else set(), path)
    return Cell(name, kind, storage, float(speed), pins, tuple(arcs), side_states, groups, output, clock, data,
                grids)


def _grids(name, raw, data_pins, path):
    """Extra constraint slews of each (pin, kind), each list of positive numbers."""
    grids = {}
    for entry in raw if isinstance(raw, list) else [raw]:
        if not isinstance(entry, dict) or set(entry) != {"pin", "kind", "constrained_ps", "related_ps"}:
            raise InputError(f"{name}: a constraint_grid entry needs pin, kind, constrained_ps and related_ps", path)
        if entry["pin"] not in data_pins or entry["kind"] not in ("setup", "hold"):
            raise InputError(f"{name}: constraint_grid names {entry['pin']} {entry['kind']}, which is not a setup "
                             f"or hold table of a data input", path)
        for key in ("constrained_ps", "related_ps"):
            values = entry[key]
            if not isinstance(values, list) or not all(
                    isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0 for value in values):
                raise InputError(f"{name}: constraint_grid {key} must be a list of positive slews", path)
        grids[(entry["pin"], entry["kind"])] = (tuple(entry["constrained_ps"]), tuple(entry["related_ps"]))
    return grids


def _conditions(name, raw, inputs, path, storage_node):
    states = raw if isinstance(raw, list) else [raw]
    if not states:
        raise InputError(f"{name}: an empty list of side states", path)
    return tuple(_condition(name, state, inputs, path, storage_node) for state in states)


def _condition(name, raw, inputs, path, storage_node):
    if not isinstance(raw, dict):
        raise InputError(f"{name}: a side state must be a table", path)
    levels = {key: value for key, value in raw.items() if key not in ("storage", "power")}
    for pin, level in levels.items():
        if pin not in inputs:
            raise InputError(f"{name}: side state names {pin}, which is not an input", path)
        if level not in (0, 1):
            raise InputError(f"{name}: side state {pin} = {level} is not 0 or 1", path)
    storage = raw.get("storage")
    if storage is not None and not storage_node:
        raise InputError(f"{name}: a side state sets storage, but the cell has no storage node", path)
    # a pin name: the storage starts at that pin's level, as a transparent latch does
    if storage not in (None, 0, 1) and storage not in inputs:
        raise InputError(f"{name}: storage = {storage} is not 0, 1 or an input", path)
    power = raw.get("power", True)
    if not isinstance(power, bool):
        raise InputError(f"{name}: power must be true or false", path)
    return Condition(levels, storage, power)


def select(cells, names_wanted):
    chosen = []
    for name in names_wanted:
        if name not in cells:
            raise InputError(f"unknown cell '{name}' (the cell table has {', '.join(sorted(cells))})",
                             TABLE)
        chosen.append(cells[name])
    return chosen


def output_level(cell, inputs, storage):
    """Level of the output for the given input levels and stored level."""
    if cell.output:
        return evaluate(cell.output, dict(inputs) | {"S": storage})
    return evaluate(cell.pins[cell.outputs[0]]["function"], inputs)


def consistent(cell, condition):
    """False where a transparent storage would be held against its own data."""
    if cell.kind not in ("latch", "clock_gate") or condition.storage is None:
        return True
    inputs = condition.inputs
    if cell.clock not in inputs or inputs[cell.clock] != TRANSPARENT[cell.kind]:
        return True
    return evaluate(cell.data, inputs) == condition.storage


def when(cell, condition):
    """Liberty when string of a state, with a stored level written through the output.

    The output term is left out where the output still depends on an input
    that the state leaves free (GCLK of a clock gate while CLK toggles).
    """
    terms = [pin if condition.inputs[pin] else f"!{pin}" for pin in cell.inputs if pin in condition.inputs]
    if condition.storage in (0, 1):
        free = [pin for pin in cell.inputs if pin not in condition.inputs]
        levels = {output_level(cell, condition.inputs | dict(zip(free, values)), condition.storage)
                  for values in itertools.product((0, 1), repeat=len(free))}
        if len(levels) == 1:
            output = cell.outputs[0]
            terms.append(output if levels.pop() else f"!{output}")
    return " * ".join(terms)


def leakage_states(cell):
    """Every combination of input levels and stored level that the cell can hold."""
    states = []
    for levels in itertools.product((1, 0), repeat=len(cell.inputs)):
        inputs = dict(zip(cell.inputs, levels))
        for storage in ((1, 0) if cell.storage else (None,)):
            state = Condition(inputs, storage)
            if consistent(cell, state):
                states.append(state)
    return states
