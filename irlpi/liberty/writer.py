from dataclasses import dataclass, field

from irlpi.char.logic import evaluate
from irlpi.kit.liberty_header import COPIED_NUMBERS


@dataclass
class ConstraintTable:
    related: str
    timing_type: str
    constrained_index: tuple
    related_index: tuple
    rise: list
    fall: list


@dataclass
class PulseTable:
    index: tuple
    rise: list
    fall: list


@dataclass
class PinModel:
    name: str
    direction: str
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    clock: bool = False
    function: str | None = None
    max_capacitance: float | None = None
    max_transition: float | None = None
    timing: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    pulse: PulseTable | None = None
    power: list = field(default_factory=list)


@dataclass
class CellModel:
    name: str
    area: float
    pins: list
    groups: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    cell_leakage: float | None = None
    data: str | None = None


def _number(value):
    return f"{value:.6g}"


def _quoted(values):
    return '"' + ", ".join(_number(value) for value in values) + '"'


class _Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value, quote=False):
        text = f'"{value}"' if quote else (_number(value) if isinstance(value, float) else value)
        self.line(f"{name} : {text} ;")

    def open(self, name, argument=""):
        self.line(f"{name} ({argument}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, name, template, indices, values):
        self.open(name, template)
        for number, index in enumerate(indices, 1):
            self.line(f"index_{number} ({_quoted(index)}) ;")
        rows = [_quoted(row) for row in values] if indices[1:] else [_quoted(values)]
        self.line("values ( \\")
        for number, row in enumerate(rows):
            self.line(f"  {row}{', ' if number < len(rows) - 1 else ' '}\\")
        self.line(") ;")
        self.close()


class _Templates:
    """Table templates named after their variables and sizes, written once each."""

    KINDS = {
        "delay": ("lu_table_template", ("input_net_transition", "total_output_net_capacitance")),
        "energy": ("power_lut_template", ("input_transition_time", "total_output_net_capacitance")),
        "constraint": ("lu_table_template", ("constrained_pin_transition", "related_pin_transition")),
        "width": ("lu_table_template", ("constrained_pin_transition",)),
        "passive": ("power_lut_template", ("input_transition_time",)),
        "current": ("output_current_template", ("input_net_transition", "total_output_net_capacitance", "time")),
    }

    def __init__(self):
        self.used = {}

    def name(self, kind, *indices):
        name = f"{kind}_" + "x".join(str(len(index)) for index in indices) if indices else kind
        known = self.used.setdefault(name, (kind, indices))
        if known != (kind, indices):
            raise ValueError(f"two {kind} tables of one size with different indices")
        return name

    def write(self, out):
        for name, (kind, indices) in self.used.items():
            group, variables = self.KINDS[kind]
            out.open(group, name)
            for number, variable in enumerate(variables, 1):
                out.attribute(f"variable_{number}", variable)
            for number, index in enumerate(indices, 1):
                out.line(f"index_{number} ({_quoted(index)}) ;")
            out.close()


def write_library(path, name, header, cell, banner):
    """Write one cell as a library of its own, with the corner's header."""
    templates = _Templates()
    body = _Writer()
    body.depth = 1
    _cell(body, cell, templates)

    out = _Writer()
    out.lines.append("/*")
    for text in banner:
        out.lines.append(f"  {text}")
    out.lines.append("*/")
    out.open("library", name)
    out.attribute("delay_model", "table_lookup")
    out.attribute("time_unit", header.time_unit_text, quote=True)
    out.attribute("voltage_unit", header.voltage_unit_text, quote=True)
    out.attribute("current_unit", header.current_unit_text, quote=True)
    out.attribute("leakage_power_unit", header.leakage_power_unit_text, quote=True)
    out.attribute("pulling_resistance_unit", header.resistance_unit_text, quote=True)
    value, unit = header.capacitance_unit_text
    out.line(f"capacitive_load_unit ({value}, {unit}) ;")

    # thresholds and nominal corner
    for attribute, field_name in COPIED_NUMBERS:
        out.attribute(attribute, getattr(header, field_name))
    out.line(f"voltage_map (VDD, {_number(header.voltage)}) ;")
    out.line("voltage_map (VSS, 0) ;")
    out.open("operating_conditions", header.operating_conditions)
    out.attribute("process", header.nominal_process)
    out.attribute("temperature", header.temperature)
    out.attribute("voltage", header.voltage)
    out.close()
    out.attribute("default_operating_conditions", header.operating_conditions)
    templates.write(out)
    out.lines.extend(body.lines)
    out.close()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out.lines) + "\n")


def _cell(out, cell, templates):
    out.open("cell", cell.name)
    out.attribute("area", cell.area)
    gate = cell.groups.get("clock_gate")
    if gate:
        out.attribute("clock_gating_integrated_cell", gate["style"])
    if cell.cell_leakage is not None:
        out.attribute("cell_leakage_power", cell.cell_leakage)
    out.open("pg_pin", "VDD")
    out.attribute("pg_type", "primary_power")
    out.attribute("voltage_name", "VDD", quote=True)
    out.close()
    out.open("pg_pin", "VSS")
    out.attribute("pg_type", "primary_ground")
    out.attribute("voltage_name", "VSS", quote=True)
    out.close()
    for leakage in cell.leakage:
        out.open("leakage_power")
        out.attribute("when", leakage.when, quote=True)
        out.attribute("value", leakage.power)
        out.attribute("related_pg_pin", "VDD")
        out.close()
    for group, keys in (("ff", ("clocked_on", "next_state")), ("latch", ("enable", "data_in"))):
        storage = cell.groups.get(group)
        if storage:
            out.open(group, f"{storage['state']},{storage['inverse']}")
            for key in keys:
                out.attribute(key, storage[key], quote=True)
            out.close()
    if gate:
        _statetable(out, gate, cell.data)
    roles = {}
    if gate:
        roles = {gate["clock"]: "clock_gate_clock_pin", gate["enable"]: "clock_gate_enable_pin",
                 gate["test"]: "clock_gate_test_pin", gate["out"]: "clock_gate_out_pin"}
    for pin in cell.pins:
        _pin(out, pin, templates, roles.get(pin.name), gate)
    out.close()


def _statetable(out, gate, data):
    """The gate's latch, open while the clock is low: IQ takes the data function of enable and test."""
    rows = []
    for enable in (0, 1):
        for test in (0, 1):
            level = evaluate(data, {gate["enable"]: enable, gate["test"]: test})
            rows.append(f"L {'LH'[enable]} {'LH'[test]} : - : {'LH'[level]}")
    rows.append("H - - : - : N")
    out.line(f'statetable ("{gate["clock"]} {gate["enable"]} {gate["test"]}", "IQ") {{')
    out.depth += 1
    out.line(f'table : "{" , ".join(rows)}" ;')
    out.depth -= 1
    out.line("}")
    out.open("pin", "IQ")
    out.attribute("direction", "internal")
    out.attribute("internal_node", "IQ", quote=True)
    out.close()


def _pin(out, pin, templates, role=None, gate=None):
    out.open("pin", pin.name)
    out.attribute("direction", pin.direction)
    if pin.clock:
        out.attribute("clock", "true")
    if role:
        out.attribute(role, "true")
    if role == "clock_gate_out_pin":
        out.attribute("state_function", f"{gate['clock']} & IQ", quote=True)
    if pin.function:
        out.attribute("function", pin.function, quote=True)
    out.attribute("related_power_pin", "VDD")
    out.attribute("related_ground_pin", "VSS")
    if pin.capacitance is not None:
        out.attribute("capacitance", pin.capacitance)
        out.attribute("rise_capacitance", pin.rise_capacitance)
        out.attribute("fall_capacitance", pin.fall_capacitance)
    if pin.max_transition is not None:
        out.attribute("max_transition", pin.max_transition)
    if pin.max_capacitance is not None:
        out.attribute("max_capacitance", pin.max_capacitance)

    for tables in pin.timing:
        arc = tables.arc
        indices = (tables.slews, tables.loads)
        delay = templates.name("delay", *indices)
        out.open("timing")
        out.attribute("related_pin", arc.related, quote=True)
        out.attribute("timing_type", arc.timing_type)
        out.attribute("timing_sense", arc.sense)
        out.table("cell_rise", delay, indices, tables.cell_rise)
        out.table("rise_transition", delay, indices, tables.rise_transition)
        out.table("cell_fall", delay, indices, tables.cell_fall)
        out.table("fall_transition", delay, indices, tables.fall_transition)
        for direction, currents in (("rise", tables.rise_current), ("fall", tables.fall_current)):
            if currents is not None:
                _currents(out, direction, currents, templates.name("current"))
        out.close()
    for tables in pin.timing:
        indices = (tables.slews, tables.loads)
        energy = templates.name("energy", *indices)
        out.open("internal_power")
        out.attribute("related_pin", tables.arc.related, quote=True)
        out.attribute("related_pg_pin", "VDD")
        out.table("rise_power", energy, indices, tables.rise_power)
        out.table("fall_power", energy, indices, tables.fall_power)
        out.close()

    for constraint in pin.constraints:
        indices = (constraint.constrained_index, constraint.related_index)
        template = templates.name("constraint", *indices)
        out.open("timing")
        out.attribute("related_pin", constraint.related, quote=True)
        out.attribute("timing_type", constraint.timing_type)
        out.table("rise_constraint", template, indices, constraint.rise)
        out.table("fall_constraint", template, indices, constraint.fall)
        out.close()
    if pin.pulse:
        template = templates.name("width", pin.pulse.index)
        out.open("timing")
        out.attribute("related_pin", pin.name, quote=True)
        out.attribute("timing_type", "min_pulse_width")
        if pin.pulse.rise is not None:
            out.table("rise_constraint", template, (pin.pulse.index,), pin.pulse.rise)
        if pin.pulse.fall is not None:
            out.table("fall_constraint", template, (pin.pulse.index,), pin.pulse.fall)
        out.close()
    for power in pin.power:
        template = templates.name("passive", power.slews)
        out.open("internal_power")
        if power.when:
            out.attribute("when", power.when, quote=True)
        out.attribute("related_pg_pin", "VDD")
        out.table("rise_power", template, (power.slews,), power.rise)
        out.table("fall_power", template, (power.slews,), power.fall)
        out.close()
    out.close()


def _currents(out, direction, table, template):
    """One vector for each point of the arc's grid, slew by slew."""
    out.open(f"output_current_{direction}")
    for slew in table.slews:
        for load in table.loads:
            vector = table.vector(slew, load)
            times = [_number(time) for time in vector.times]
            if any(float(later) <= float(earlier) for earlier, later in zip(times, times[1:])):
                raise ValueError(f"output_current_{direction} at {slew:g} and {load:g}: sample times "
                                 f"run together at six digits")
            out.open("vector", template)
            out.attribute("reference_time", float(vector.reference_time))
            out.line(f"index_1 ({_quoted((slew,))}) ;")
            out.line(f"index_2 ({_quoted((load,))}) ;")
            out.line(f'index_3 ("{", ".join(times)}") ;')
            out.line(f"values ({_quoted(vector.currents)}) ;")
            out.close()
    out.close()
