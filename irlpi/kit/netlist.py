import math
import re
from dataclasses import dataclass
from pathlib import Path

from irlpi.errors import InputError

WIDTH_PARAMETER = re.compile(r"\s+W=\S+", re.IGNORECASE)


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    lines: tuple
    first_line: int


def read_subcircuits(path):
    path = Path(path)
    if not path.is_file():
        raise InputError("netlist not found", path)
    subcircuits = {}
    current = None
    for number, text in _logical_lines(path):
        words = text.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise InputError(f".subckt inside {current['name']}", path, number)
            if len(words) < 2:
                raise InputError(".subckt without a name", path, number)
            current = {"name": words[1], "ports": tuple(words[2:]), "lines": [], "first": number}
        elif keyword == ".ends":
            if current is None:
                raise InputError(".ends without .subckt", path, number)
            subcircuits[current["name"]] = Subcircuit(
                current["name"], current["ports"], tuple(current["lines"]), current["first"])
            current = None
        elif current is not None:
            current["lines"].append((number, text))
    if current is not None:
        raise InputError(f"file ends inside .subckt {current['name']}", path, current["first"])
    return subcircuits


def _logical_lines(path):
    pending = None
    with open(path, encoding="ascii", errors="strict") as stream:
        try:
            for number, raw in enumerate(stream, 1):
                line = raw.rstrip("\n")
                if line.startswith("+"):
                    if pending is None:
                        raise InputError("continuation line with nothing to continue", path, number)
                    pending[1] += " " + line[1:].strip()
                    continue
                if pending is not None:
                    yield pending[0], pending[1]
                    pending = None
                stripped = line.strip()
                if not stripped or stripped.startswith("*"):
                    continue
                pending = [number, stripped]
        except UnicodeDecodeError as error:
            raise InputError(f"not an ASCII netlist ({error.reason})", path) from None
    if pending is not None:
        yield pending[0], pending[1]


def prepare_cell(subcircuits, cell, path="netlist", resistance_scale=1):
    """The cell and its parasitic subcircuits, edited for ngspice, with every resistor multiplied by
    resistance_scale."""
    if cell not in subcircuits:
        raise InputError(f"unknown cell '{cell}'", path)
    prefix = f"PM_{cell}%"
    parasitics = [name for name in subcircuits if name.startswith(prefix)]
    out = [f"* {cell} prepared by irlpi from {path}"]
    for name in sorted(parasitics) + [cell]:
        subcircuit = subcircuits[name]
        out.append(" ".join([".subckt", name, *subcircuit.ports]))
        for number, text in subcircuit.lines:
            out.append(_scale_resistor(_edit_device(text, path, number), resistance_scale, path, number))
        out.append(".ends")
    used = {line.split()[-1] for line in out if line.lower().startswith("x")}
    missing = sorted(name for name in used if name.startswith("PM_") and name not in subcircuits)
    if missing:
        raise InputError(f"{cell} calls subcircuits that the netlist lacks: {', '.join(missing)}", path)
    return "\n".join(out) + "\n"


def write_prepared(target, subcircuits, cell, path, resistance_scale=1):
    """The prepared cell written to target, which is left alone where it already holds the same text."""
    text = prepare_cell(subcircuits, cell, path, resistance_scale)
    target = Path(target)
    if not target.is_file() or target.read_text() != text:
        target.write_text(text)
    return target


def _edit_device(text, path, number):
    if text[0] not in "Mm":
        return text
    words = text.split()
    if len(words) < 6:
        raise InputError(f"device line too short: {text[:60]}", path, number)
    # bsim-cmg sizes by nfin, and ngspice binds an osdi model only to an N device
    return "N" + WIDTH_PARAMETER.sub("", text)


def _scale_resistor(text, scale, path, number):
    if scale == 1 or text[0] not in "Rr":
        return text
    words = text.split(maxsplit=4)
    if len(words) < 4:
        raise InputError(f"resistor line too short: {text[:60]}", path, number)
    try:
        ohms = float(words[3])
    except ValueError:
        raise InputError(f"resistor value {words[3]} is not a plain number", path, number) from None
    if not (math.isfinite(ohms) and ohms > 0):
        raise InputError(f"resistor value {words[3]} is not positive", path, number)
    return " ".join(words[:3] + [f"{ohms * scale:.9g}"] + words[4:])


def cell_ports(subcircuits, cell, path="netlist"):
    if cell not in subcircuits:
        raise InputError(f"unknown cell '{cell}'", path)
    return subcircuits[cell].ports
