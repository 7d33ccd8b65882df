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


def prepare_cell(subcircuits, cell, path="netlist", expose=()):
    """The cell and its parasitic subcircuits, edited for ngspice.

    expose appends internal nodes to the cell's ports, so that a deck can hold
    one at a level (the stored state in a DC operating point).
    """
    if cell not in subcircuits:
        raise InputError(f"unknown cell '{cell}'", path)
    prefix = f"PM_{cell}%"
    parasitics = [name for name in subcircuits if name.startswith(prefix)]
    out = [f"* {cell} prepared by irlpi from {path}"]
    for name in sorted(parasitics) + [cell]:
        subcircuit = subcircuits[name]
        ports = list(subcircuit.ports) + (list(expose) if name == cell else [])
        if name == cell:
            nodes = {word for _, text in subcircuit.lines for word in text.split()[1:]}
            absent = [node for node in expose if node not in nodes]
            if absent:
                raise InputError(f"{cell} has no node {', '.join(absent)}", path)
        out.append(" ".join([".subckt", name, *ports]))
        for number, text in subcircuit.lines:
            out.append(_edit_device(text, path, number))
        out.append(".ends")
    used = {line.split()[-1] for line in out if line.lower().startswith("x")}
    missing = sorted(name for name in used if name.startswith("PM_") and name not in subcircuits)
    if missing:
        raise InputError(f"{cell} calls subcircuits that the netlist lacks: {', '.join(missing)}", path)
    return "\n".join(out) + "\n"


def write_prepared(target, subcircuits, cell, path, expose=()):
    """The prepared cell written to target, which is left alone where it already holds the same text."""
    text = prepare_cell(subcircuits, cell, path, expose)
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


def cell_ports(subcircuits, cell, path="netlist"):
    if cell not in subcircuits:
        raise InputError(f"unknown cell '{cell}'", path)
    return subcircuits[cell].ports
