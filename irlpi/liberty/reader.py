import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from irlpi.errors import InputError, IrlpiError
from irlpi.liberty.current import CurrentTable, CurrentVector, check_vector
from irlpi.liberty.table import Table

TOKEN = re.compile(r'"(?:[^"\\]|\\[\s\S])*"|[A-Za-z0-9_.+\-!*&|\[\]]+|[(){}:;,]|\\\n|\\')
ONE_DIMENSIONAL_TIMING = {"min_pulse_width"}
# simple attributes of a pin that hold one number
PIN_NUMBERS = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "max_transition")


@dataclass(frozen=True)
class Attribute:
    """A simple attribute has a string value, a complex one a tuple of its arguments."""
    name: str
    value: str | tuple
    line: int


@dataclass
class Group:
    path: Path
    name: str
    arguments: tuple
    line: int
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def label(self):
        return f"{self.name} ({', '.join(self.arguments)})"

    def attribute(self, name):
        """The first attribute of that name, or None."""
        return next((attribute for attribute in self.attributes if attribute.name == name), None)

    def walk(self):
        """Every group inside this one, depth first, in file order."""
        for group in self.groups:
            yield group
            yield from group.walk()


class Library:
    """A parsed Liberty file; each accessor raises InputError for a group that is missing or repeated."""

    def __init__(self, root):
        self.root = root
        self.path = root.path

    def cell(self, cell):
        cells = [group for group in self.root.groups if group.name == "cell" and group.arguments == (cell,)]
        return _only(self.root, "cell", cells, f"({cell})")

    def pin(self, cell, pin):
        owner = self.cell(cell)
        pins = [group for group in owner.groups if group.name == "pin" and pin in group.arguments]
        return _only(owner, "pin", pins, f"({pin})")

    def timing_table(self, cell, pin, related_pin, timing_type, table):
        arc = self._timing(cell, pin, related_pin, timing_type)
        dimensions = 1 if timing_type in ONE_DIMENSIONAL_TIMING else 2
        return self._table(_subgroup(arc, table), "lu_table_template", dimensions)

    def output_current(self, cell, pin, related_pin, timing_type, direction):
        """The arc's output_current_rise or _fall group as a CurrentTable, every vector checked."""
        arc = self._timing(cell, pin, related_pin, timing_type)
        return self._current(_subgroup(arc, f"output_current_{direction}"), direction)

    def read_whole(self):
        """Read every number of every cell: tables, current vectors, pin capacitances and leakage values."""
        for cell in self.root.groups:
            if cell.name != "cell":
                continue
            for group in cell.groups:
                if group.name == "leakage_power":
                    value = group.attribute("value")
                    if value is None:
                        raise InputError(f"{group.label} has no value", group.path, group.line)
                    _numbers(group, value, (_text(group, value),))
                elif group.name == "pin":
                    self._read_pin(group)
        return self

    def _read_pin(self, pin):
        for attribute in pin.attributes:
            if attribute.name in PIN_NUMBERS:
                _numbers(pin, attribute, (_text(pin, attribute),))
        for group in pin.groups:
            if group.name == "timing":
                dimensions = 1 if _timing_type(group) in ONE_DIMENSIONAL_TIMING else 2
                for table in group.groups:
                    if table.name in ("output_current_rise", "output_current_fall"):
                        self._current(table, table.name.rsplit("_", 1)[1])
                    else:
                        self._table(table, "lu_table_template", dimensions)
            elif group.name == "internal_power":
                dimensions = 2 if group.attribute("related_pin") else 1
                for table in group.groups:
                    self._table(table, "power_lut_template", dimensions)

    def _current(self, group, direction):
        vectors = {}
        for vector_group in group.groups:
            if vector_group.name != "vector":
                raise InputError(f"{group.label} holds a {vector_group.name} group", group.path, vector_group.line)
            vector = self._vector(vector_group, direction)
            key = (vector.slew, vector.load)
            if key in vectors:
                raise InputError(f"{group.label} has two vectors at {key[0]:g} and {key[1]:g}",
                                 group.path, vector_group.line)
            vectors[key] = vector
        if not vectors:
            raise InputError(f"{group.label} has no vector", group.path, group.line)
        slews = tuple(sorted({slew for slew, _ in vectors}))
        loads = tuple(sorted({load for _, load in vectors}))
        try:
            return CurrentTable(direction, slews, loads, vectors)
        except IrlpiError as error:
            raise InputError(f"{group.label}: {error}", group.path, group.line) from None

    def _timing(self, cell, pin, related_pin, timing_type):
        owner = self.pin(cell, pin)
        arcs = [group for group in owner.groups if group.name == "timing"
                and _related(group, related_pin) and _timing_type(group) == timing_type]
        return _only(owner, "timing", arcs, f"with related_pin {related_pin} and timing_type {timing_type}")

    def _vector(self, group, direction):
        if not group.arguments:
            raise InputError(f"{group.label} names no output_current_template", group.path, group.line)
        self._template(group, "output_current_template", "index_3")
        indices = []
        for name in ("index_1", "index_2", "index_3"):
            attribute = group.attribute(name)
            if attribute is None:
                raise InputError(f"{group.label} has no {name}", group.path, group.line)
            indices.append(_numbers(group, attribute, _arguments_of(attribute)))
        for name, index in zip(("index_1", "index_2"), indices):
            if len(index) != 1:
                raise InputError(f"{name} of {group.label} holds {len(index)} values, not one",
                                 group.path, group.attribute(name).line)
        reference = group.attribute("reference_time")
        if reference is None:
            raise InputError(f"{group.label} has no reference_time", group.path, group.line)
        values = group.attribute("values")
        if values is None:
            raise InputError(f"{group.label} has no values", group.path, group.line)
        currents = _numbers(group, values, _arguments_of(values))
        vector = CurrentVector(indices[0][0], indices[1][0],
                               _numbers(group, reference, (_text(group, reference),))[0], indices[2], currents)
        try:
            check_vector(vector, direction, f"{group.label} at {vector.slew:g} and {vector.load:g}")
        except IrlpiError as error:
            raise InputError(str(error), group.path, group.line) from None
        return vector

    def power_conditions(self, cell, pin):
        """The when strings of the pin's internal_power groups, as written and in file order."""
        owner = self.pin(cell, pin)
        return [_text(group, group.attribute("when")) for group in owner.groups
                if group.name == "internal_power" and group.attribute("when")]

    def input_power(self, cell, pin, when):
        owner = self.pin(cell, pin)
        powers = [group for group in owner.groups if group.name == "internal_power"
                  and group.attribute("when") and _text(group, group.attribute("when")) == when]
        power = _only(owner, "internal_power", powers, f'when "{when}"')
        return self._power(power, 1)

    def output_power(self, cell, pin, related_pin):
        owner = self.pin(cell, pin)
        powers = [group for group in owner.groups
                  if group.name == "internal_power" and _related(group, related_pin)]
        power = _only(owner, "internal_power", powers, f"with related_pin {related_pin}")
        return self._power(power, 2)

    def leakage(self, cell, when):
        """The value of the cell's leakage_power group for a when string, as written."""
        owner = self.cell(cell)
        groups = [group for group in owner.groups if group.name == "leakage_power"
                  and group.attribute("when") and _text(group, group.attribute("when")) == when]
        group = _only(owner, "leakage_power", groups, f'when "{when}"')
        value = group.attribute("value")
        if value is None:
            raise InputError(f"{group.label} has no value", group.path, group.line)
        return _numbers(group, value, (_text(group, value),))[0]

    def leakage_whens(self, cell):
        """The when string of every leakage_power group of the cell, in file order."""
        owner = self.cell(cell)
        whens = []
        for group in owner.groups:
            if group.name != "leakage_power":
                continue
            attribute = group.attribute("when")
            if attribute is None:
                raise InputError(f"{group.label} has no when", group.path, group.line)
            whens.append(_text(group, attribute))
        return whens

    def cell_leakage(self, cell):
        owner = self.cell(cell)
        value = owner.attribute("cell_leakage_power")
        if value is None:
            raise InputError(f"{owner.label} has no cell_leakage_power", owner.path, owner.line)
        return _numbers(owner, value, (_text(owner, value),))[0]

    def _power(self, power, dimensions):
        return tuple(self._table(_subgroup(power, name), "power_lut_template", dimensions)
                     for name in ("rise_power", "fall_power"))

    def _table(self, group, template_kind, dimensions):
        extra = group.attribute("index_2")
        if dimensions == 1 and extra:
            raise InputError(f"{group.label} has index_2 but is one-dimensional", group.path, extra.line)
        names = ("index_1", "index_2")[:dimensions]
        indices = [self._index(group, template_kind, name) for name in names]
        values = _values(group, indices)
        try:
            return Table(indices[0], indices[1] if dimensions == 2 else (), values)
        except IrlpiError as error:
            raise InputError(f"{group.label}: {error}", group.path, group.line) from None

    def _index(self, group, template_kind, name):
        attribute = group.attribute(name)
        if attribute is None:
            attribute = self._template(group, template_kind, name).attribute(name)
        if attribute is None:
            raise InputError(f"neither {group.label} nor its {template_kind} has {name}",
                             group.path, group.line)
        numbers = _numbers(group, attribute, _arguments_of(attribute))
        if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
            raise InputError(f"{name} of {group.label} is not strictly increasing",
                             group.path, attribute.line)
        return numbers

    def _template(self, group, template_kind, name):
        if not group.arguments:
            raise InputError(f"{group.label} has no {name} and names no template", group.path, group.line)
        templates = [template for template in self.root.groups
                     if template.name == template_kind and template.arguments == group.arguments[:1]]
        if not templates:
            raise InputError(f"{group.label} has no {name} and there is no {template_kind} "
                             f"({group.arguments[0]})", group.path, group.line)
        if len(templates) > 1:
            raise InputError(f"{template_kind} ({group.arguments[0]}) is defined {len(templates)} times",
                             group.path, templates[1].line)
        return templates[0]


def read_library(path, whole=False):
    """A parsed Liberty file; with whole, every number of its cells is read now rather than on first use."""
    path = Path(path)
    if not path.is_file():
        raise InputError("Liberty file not found", path)
    library = Library(parse_library(path, path.read_text(encoding="utf-8", errors="replace")))
    return library.read_whole() if whole else library


def parse_library(path, text, open_ended=False):
    """Parse the library group of text; open-ended text stops before the first cell, inside the library."""
    tokens = _Tokens(path, text)
    line = tokens.line()
    tokens.take("library")
    tokens.take("(")
    library = Group(path, "library", _group_arguments(tokens), line)
    tokens.take("{")
    _parse_body(tokens, library, open_ended)
    if tokens.peek() is not None:
        raise InputError(f"unexpected '{tokens.peek()}' after the library group", path, tokens.line())
    return library


class _Tokens:
    def __init__(self, path, text):
        self.path = path
        self.items = []
        line = 1
        position = 0
        text = _strip_comments(text)
        for match in TOKEN.finditer(text):
            gap = text[position:match.start()]
            if gap.strip():
                raise InputError(f"unexpected text '{gap.strip()[:30]}'", path, line + gap.count("\n"))
            line += gap.count("\n")
            token = match.group(0)
            if token.startswith("\\"):
                line += token.count("\n")
            else:
                self.items.append((token.replace("\\\n", ""), line))
                line += token.count("\n")
            position = match.end()
        self.index = 0

    def peek(self):
        return self.items[self.index][0] if self.index < len(self.items) else None

    def line(self):
        if self.index < len(self.items):
            return self.items[self.index][1]
        return self.items[-1][1] if self.items else 1

    def take(self, expected=None):
        if self.index >= len(self.items):
            raise InputError("file ends inside a statement", self.path, self.line())
        token = self.items[self.index][0]
        if expected is not None and token != expected:
            raise InputError(f"expected '{expected}', found '{token}'", self.path, self.line())
        self.index += 1
        return token


def _strip_comments(text):
    # keep the newlines of a block comment so that line numbers stay right
    return re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)


def _parse_body(tokens, group, open_ended=False):
    while True:
        token = tokens.peek()
        if token is None:
            if open_ended:
                return
            raise InputError("file ends inside a group", tokens.path, tokens.line())
        if token == "}":
            if open_ended:
                raise InputError("library group closes before any cell", tokens.path, tokens.line())
            tokens.take()
            return
        _parse_statement(tokens, group)


def _parse_statement(tokens, group):
    line = tokens.line()
    name = tokens.take()
    if not re.match(r"[A-Za-z_]", name):
        raise InputError(f"expected an attribute name, found '{name}'", tokens.path, line)
    following = tokens.take()
    if following == ":":
        value = tokens.take()
        tokens.take(";")
        group.attributes.append(Attribute(name, value.strip('"'), line))
    elif following == "(":
        arguments = _group_arguments(tokens)
        if tokens.peek() == "{":
            tokens.take()
            subgroup = Group(tokens.path, name, arguments, line)
            _parse_body(tokens, subgroup)
            group.groups.append(subgroup)
        else:
            if tokens.peek() == ";":
                tokens.take()
            group.attributes.append(Attribute(name, arguments, line))
    else:
        raise InputError(f"expected ':' or '(' after '{name}'", tokens.path, line)


def _group_arguments(tokens):
    arguments = []
    while tokens.peek() != ")":
        token = tokens.take()
        if token != ",":
            arguments.append(token.strip('"'))
    tokens.take(")")
    return tuple(arguments)


def _only(owner, name, matches, description):
    if not matches:
        raise InputError(f"{owner.label} has no {name} {description}", owner.path, owner.line)
    if len(matches) > 1:
        raise InputError(f"{owner.label} has {len(matches)} {name} groups {description}",
                         owner.path, matches[1].line)
    return matches[0]


def _subgroup(owner, name):
    return _only(owner, name, [group for group in owner.groups if group.name == name], "table")


def _text(owner, attribute):
    if not isinstance(attribute.value, str):
        raise InputError(f"{attribute.name} of {owner.label} is not a simple attribute",
                         owner.path, attribute.line)
    return attribute.value


def _related(group, related_pin):
    attribute = group.attribute("related_pin")
    return attribute is not None and related_pin in _text(group, attribute).split()


def _timing_type(group):
    attribute = group.attribute("timing_type")
    return "combinational" if attribute is None else _text(group, attribute)


def _arguments_of(attribute):
    return attribute.value if isinstance(attribute.value, tuple) else (attribute.value,)


def _numbers(group, attribute, items):
    numbers = []
    for item in items:
        for text in item.split(","):
            if not text.strip():
                continue
            try:
                number = float(text)
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                raise InputError(f"{attribute.name} of {group.label} holds '{text.strip()}', not a number",
                                 group.path, attribute.line)
            numbers.append(number)
    return tuple(numbers)


def _values(group, indices):
    attribute = group.attribute("values")
    if attribute is None:
        raise InputError(f"{group.label} has no values", group.path, group.line)
    rows = [_numbers(group, attribute, (item,)) for item in _arguments_of(attribute)]
    expected_rows = len(indices[0]) if len(indices) == 2 else 1
    if len(rows) != expected_rows:
        raise InputError(f"values of {group.label} has {len(rows)} rows, not {expected_rows}",
                         group.path, attribute.line)
    for number, row in enumerate(rows, 1):
        if len(row) != len(indices[-1]):
            raise InputError(f"values row {number} of {group.label} has {len(row)} numbers, "
                             f"not {len(indices[-1])}", group.path, attribute.line)
    return tuple(rows) if len(indices) == 2 else rows[0]
