import dataclasses
import re
from dataclasses import dataclass, field

import numpy as np

from irlpi.errors import InputError, IrlpiError
from irlpi.kit.lef import TOLERANCE_UM, _number, _read_lines

# set_layer_rc carries no units of its own: it takes those of the first liberty read,
# per micron; the asap7 libraries use kohm and ff
SETRC_RESISTANCE_OHM = 1000.0
SETRC_CAPACITANCE_FF = 1.0

# openrcx rules are in fF (and ohm) per nm
RCX_PER_UM = 1000.0

CAPACITANCE_KINDS = ("OVER", "UNDER", "OVERUNDER")

# coupling context: the layer below and the layer above, either side may be open
DEFAULT_CONTEXT = "M6/M8"
OPEN_SIDE = "none"
# level 0 of the rules is the substrate
SUBSTRATE = "substrate"

# non-zero coupling rows fitted to restore the rows the rules folded into ground
TREND_ROWS = 3

_HEADER_KEYWORDS = {"Extraction", "Version", "DIAGMODEL", "LayerCount", "DensityRate", "Corners", "COMMENT"}
LAYER_NAME = re.compile(r"M(\d+)")


@dataclass(frozen=True)
class RcxTable:
    layer: int
    kind: str
    over: int | None
    under: int | None
    width: float
    dist: tuple
    coupling: tuple
    fringe: tuple
    res: tuple
    line: int | None = field(default=None, compare=False)
    first_row: int | None = field(default=None, compare=False)

    @property
    def label(self):
        parts = [f"Metal {self.layer}"]
        if self.kind in CAPACITANCE_KINDS:
            if self.over is not None:
                parts.append(f"OVER {self.over}")
            if self.under is not None:
                parts.append(f"UNDER {self.under}")
        else:
            parts.append(f"{self.kind} {self.over if self.over is not None else self.under}")
        return " ".join(parts)


class RcxRules(dict):
    def __init__(self, path, tables):
        super().__init__(tables)
        self.path = path


def read_setrc(path, resistance_unit_ohm=SETRC_RESISTANCE_OHM, capacitance_unit_ff=SETRC_CAPACITANCE_FF):
    path = str(path)
    layers = {}

    for number, words in _tcl_commands(path):
        command = words[0]
        if command == "set_wire_rc":
            continue
        if command != "set_layer_rc":
            raise InputError(f"unexpected command {command}", path, number)

        options = _options(words[1:], path, number)
        if ("-layer" in options) == ("-via" in options):
            raise InputError("set_layer_rc needs exactly one of -layer and -via", path, number)
        if "-via" in options:
            continue

        layer = options["-layer"]
        for needed in ("-resistance", "-capacitance"):
            if needed not in options:
                raise InputError(f"set_layer_rc -layer {layer} has no {needed}", path, number)
        if layer in layers:
            raise InputError(f"layer {layer} is set twice", path, number)
        resistance = _number(options["-resistance"], path, number, "-resistance")
        capacitance = _number(options["-capacitance"], path, number, "-capacitance")
        layers[layer] = (resistance * resistance_unit_ohm, capacitance * capacitance_unit_ff)

    if not layers:
        raise InputError("no set_layer_rc -layer line", path)
    return layers


def read_rcx(path, density_model=0):
    path = str(path)
    lines = _read_lines(path)
    tables = {}
    model = None
    section = None
    pattern = None
    index = 0

    while index < len(lines):
        number = index + 1
        words = lines[index].split()
        index += 1
        if not words:
            continue
        keyword = words[0]

        if keyword in _HEADER_KEYWORDS:
            continue
        if keyword == "DensityModel":
            model = _integer(_word(words, 1, path, number), path, number, "DensityModel")
            continue
        if keyword == "END" and words[1:2] == ["DensityModel"]:
            model = None
            continue
        if keyword == "VIARES":
            index = _skip_block(lines, index, "END VIARES", path, number)
            continue
        if keyword == "WIDTH":
            _width_list(words, path, number)
            continue
        if keyword == "Metal":
            if model is None:
                raise InputError("Metal line outside a DensityModel block", path, number)
            layer = _integer(_word(words, 1, path, number), path, number, "metal level")
            if len(words) == 3:
                section = words[2]
                pattern = None
            else:
                pattern = _pattern(layer, words, section, path, number)
            continue
        if keyword == "DIST":
            if pattern is None:
                raise InputError("DIST block without a Metal pattern line", path, number)
            table, index = _dist_block(lines, index - 1, pattern, path)
            pattern = None
            if model != density_model:
                continue
            key = (table.layer, table.kind, table.over, table.under)
            if key in tables:
                raise InputError(f"second table for {table.label}", path, number)
            tables[key] = table
            continue
        raise InputError(f"cannot parse line: {lines[number - 1].strip()}", path, number)

    if not tables:
        raise InputError(f"no tables for DensityModel {density_model}", path)
    return RcxRules(path, tables)


def rcx_table(rules, layer_number, over, under):
    if over is not None and under is not None:
        kind = "OVERUNDER"
    elif over is not None:
        kind = "OVER"
    elif under is not None:
        kind = "UNDER"
    else:
        raise ValueError("a capacitance table needs a layer below, above or both")

    table = rules.get((layer_number, kind, over, under))
    if table is None:
        context = [f"OVER {over}"] if over is not None else []
        context += [f"UNDER {under}"] if under is not None else []
        raise InputError(f"no table for Metal {layer_number} {' '.join(context)}", rules.path)
    return table


def wire_capacitance(rules, layer_number, spacing_um, over, under):
    return table_capacitance(rules.path, rcx_table(rules, layer_number, over, under), spacing_um)


def table_capacitance(path, table, spacing_um):
    """Ground and one neighbour's coupling per micron at the table's width."""
    if not table.dist:
        raise InputError(f"{table.label} has no rows", path, table.line)

    first, last = table.dist[0], table.dist[-1]
    if spacing_um < first - TOLERANCE_UM or spacing_um > last + TOLERANCE_UM:
        raise InputError(
            f"spacing {spacing_um:g} um is outside the {table.label} rows ({first:g} to {last:g} um)",
            path,
            table.line,
        )

    table = restore_coupling(path, table)

    # each row is one side of the victim: coupling to one neighbour and half the ground
    # capacitance, as openrcx's rule generator splits them, so ground is doubled here
    coupling = float(np.interp(spacing_um, table.dist, table.coupling)) * RCX_PER_UM
    ground = 2.0 * float(np.interp(spacing_um, table.dist, table.fringe)) * RCX_PER_UM
    return ground, coupling


def restore_coupling(path, table):
    """The table with coupling put back into the rows where the rules folded it into ground.

    Some tables end their coupling column in zeros while the fringe grows by about
    the last coupling, so those rows get the trend of the last non-zero rows (log-linear
    least squares) and their fringe gives up the same amount, keeping each row's total.
    """
    coupling = list(table.coupling)
    start = len(coupling)
    while start and coupling[start - 1] == 0:
        start -= 1
    if start == len(coupling):
        return table

    # trend rows
    fitted = []
    for index in range(start - 1, max(start - TREND_ROWS, 0) - 1, -1):
        if coupling[index] <= 0:
            break
        fitted.insert(0, index)
    if len(fitted) < 2:
        raise InputError(f"{table.label} has {len(fitted)} positive coupling rows before the zeros that end "
                         f"its coupling column, and restoring those needs a trend of at least 2", path, table.line)
    distances = [table.dist[index] for index in fitted]
    if any(coupling[later] >= coupling[earlier] for earlier, later in zip(fitted, fitted[1:])):
        raise InputError(f"{table.label} coupling does not fall over its last non-zero rows "
                         f"({distances[0]:g} to {distances[-1]:g} um), so its zero rows cannot be restored",
                         path, table.line)
    slope, intercept = np.polyfit(distances, np.log([coupling[index] for index in fitted]), 1)

    # restored rows
    fringe = list(table.fringe)
    for index in range(start, len(coupling)):
        coupling[index] = float(np.exp(intercept + slope * table.dist[index]))
        fringe[index] -= coupling[index]
        if fringe[index] < 0:
            raise InputError(f"{table.label} row at {table.dist[index]:g} um: restoring coupling "
                             f"{coupling[index]:.6g} would leave a negative fringe {fringe[index]:.6g}",
                             path, _row_line(table, index))
    return dataclasses.replace(table, coupling=tuple(coupling), fringe=tuple(fringe))


def minimum_width_capacitance(lef_layer, rcx, layer_number, spacing, context=DEFAULT_CONTEXT, neighbours=True):
    table = context_table(rcx, layer_number, context)
    if abs(table.width - lef_layer.width) > TOLERANCE_UM:
        raise InputError(
            f"{table.label} is for width {table.width:g} um, not the minimum width {lef_layer.width:g} um",
            rcx.path,
            table.line,
        )
    ground, coupling = table_capacitance(rcx.path, table, spacing)

    # without coupling, every rlc departure from the rc ladder would read as inductive
    if neighbours and not coupling > 0:
        raise InputError(f"{table.label} gives coupling {coupling:g} fF/um at {spacing:g} um spacing, "
                         f"and a wire with neighbours needs a positive one", rcx.path, table.line)
    return ground, coupling


def parse_context(text):
    """Levels below and above from a BELOW/ABOVE name such as M6/M8; None for an open side."""
    sides = text.split("/") if isinstance(text, str) else []
    if len(sides) != 2:
        raise IrlpiError(f"--context {text!r} is not BELOW/ABOVE, such as {DEFAULT_CONTEXT}, M6/none or none/M8")
    levels = tuple(_context_level(side, text) for side in sides)
    if levels == (None, None):
        raise IrlpiError(f"--context {text} leaves both sides open")
    return levels


def context_name(below, above):
    return f"{_level_name(below)}/{_level_name(above)}"


def contexts_with_rows(rules, layer_number):
    """Names of the contexts whose capacitance table for the layer has rows."""
    found = [(table.over, table.under) for (layer, kind, _, _), table in rules.items()
             if layer == layer_number and kind in CAPACITANCE_KINDS and table.dist]
    found.sort(key=lambda pair: (pair[0] is None, pair[0] or 0, pair[1] is None, pair[1] or 0))
    return [context_name(below, above) for below, above in found]


def context_table(rules, layer_number, context):
    fault = context_fault(rules, layer_number, context)
    if fault is not None:
        raise InputError(*fault)
    below, above = parse_context(context)
    return rcx_table(rules, layer_number, below, above)


def context_fault(rules, layer_number, context):
    """Why a context cannot be used for the layer, as InputError arguments; None when it can."""
    try:
        below, above = parse_context(context)
    except IrlpiError as error:
        reason, line = str(error), None
    else:
        reason, line = _context_reason(rules, layer_number, below, above, context)
    if reason is None:
        return None
    usable = ", ".join(contexts_with_rows(rules, layer_number)) or "none"
    return f"{reason}; contexts with rows for M{layer_number}: {usable}", rules.path, line


def _context_reason(rules, layer_number, below, above, context):
    if below is not None and below >= layer_number:
        return f"--context {context}: {_level_name(below)} is not below M{layer_number}", None
    if above is not None and above <= layer_number:
        return f"--context {context}: {_level_name(above)} is not above M{layer_number}", None
    try:
        table = rcx_table(rules, layer_number, below, above)
    except InputError:
        return f"--context {context}: the rules have no table for M{layer_number} in it", None
    if not table.dist:
        return f"--context {context}: {table.label} has no rows", table.line
    return None, None


def _context_level(side, text):
    if side == OPEN_SIDE:
        return None
    if side == SUBSTRATE:
        return 0
    match = LAYER_NAME.fullmatch(side)
    if match is None or side != f"M{int(match.group(1))}" or int(match.group(1)) == 0:
        raise IrlpiError(f"--context {text}: {side!r} is not a layer name such as M6, {SUBSTRATE} or {OPEN_SIDE}")
    return int(match.group(1))


def _level_name(level):
    if level is None:
        return OPEN_SIDE
    return SUBSTRATE if level == 0 else f"M{level}"


def _row_line(table, index):
    return None if table.first_row is None else table.first_row + index


def _pattern(layer, words, section, path, number):
    if len(words) == 4:
        kind = words[2]
        level = _integer(words[3], path, number, f"{kind} level")
        if kind.startswith("UNDER") or kind.startswith("DIAGUNDER"):
            return layer, kind, None, level, number
        return layer, kind, level, None, number

    if len(words) == 6 and words[2] == "OVER" and words[4] == "UNDER":
        kind = section if section and section.startswith("OVERUNDER") else "OVERUNDER"
        over = _integer(words[3], path, number, "OVER level")
        under = _integer(words[5], path, number, "UNDER level")
        return layer, kind, over, under, number

    raise InputError(f"cannot parse Metal line: {' '.join(words)}", path, number)


def _dist_block(lines, index, pattern, path):
    number = index + 1
    words = lines[index].split()
    if len(words) != 5 or words[1] != "count" or words[3] != "width":
        raise InputError(f"cannot parse DIST line: {lines[index].strip()}", path, number)
    count = _integer(words[2], path, number, "DIST count")
    width = _number(words[4], path, number, "DIST width")
    layer, kind, over, under, line = pattern

    rows = []
    index += 1
    while True:
        if index >= len(lines):
            raise InputError("DIST block has no END DIST", path, number)
        row_number = index + 1
        row = lines[index].split()
        index += 1
        if row == ["END", "DIST"]:
            break
        if len(row) != 4:
            raise InputError(f"DIST row needs 4 numbers: {lines[row_number - 1].strip()}", path, row_number)
        values = tuple(_number(value, path, row_number, "DIST value") for value in row)
        if kind != "RESOVER" and rows and values[0] <= rows[-1][0]:
            raise InputError("DIST rows are not in ascending distance", path, row_number)
        rows.append(values)

    if len(rows) != count:
        raise InputError(f"DIST count {count} but {len(rows)} rows", path, number)

    columns = tuple(zip(*rows)) if rows else ((), (), (), ())
    table = RcxTable(layer, kind, over, under, width, *columns, line=line, first_row=number + 1)
    return table, index


def _skip_block(lines, index, end, path, number):
    while index < len(lines):
        if lines[index].split() == end.split():
            return index + 1
        index += 1
    raise InputError(f"block has no {end}", path, number)


def _width_list(words, path, number):
    if words[:2] != ["WIDTH", "Table"] or len(words) < 4 or words[3] != "entries:":
        raise InputError(f"cannot parse WIDTH line: {' '.join(words)}", path, number)
    count = _integer(words[2], path, number, "WIDTH Table count")
    widths = [_number(value, path, number, "WIDTH Table entry") for value in words[4:]]
    if len(widths) != count:
        raise InputError(f"WIDTH Table lists {len(widths)} entries, not {count}", path, number)
    return widths


def _tcl_commands(path):
    lines = _read_lines(path)
    pending = []
    start = None
    for number, text in enumerate(lines, start=1):
        stripped = text.strip()
        if not pending and (not stripped or stripped.startswith("#")):
            continue
        if not pending:
            start = number
        if stripped.endswith("\\"):
            pending.append(stripped[:-1])
            continue
        pending.append(stripped)
        yield start, " ".join(pending).split()
        pending = []
    if pending:
        raise InputError("line continuation runs past the end of the file", path, start)


def _options(words, path, number):
    options = {}
    allowed = ("-layer", "-via", "-resistance", "-capacitance")
    if len(words) % 2:
        raise InputError(f"option without a value: {' '.join(words)}", path, number)
    for name, value in zip(words[0::2], words[1::2]):
        if name not in allowed:
            raise InputError(f"unknown set_layer_rc option {name}", path, number)
        if name in options:
            raise InputError(f"option {name} given twice", path, number)
        options[name] = value
    return options


def _word(words, position, path, number):
    if len(words) <= position:
        raise InputError(f"line ends early: {' '.join(words)}", path, number)
    return words[position]


def _integer(text, path, number, what):
    try:
        return int(text)
    except ValueError:
        raise InputError(f"{what} is not an integer: {text}", path, number) from None

