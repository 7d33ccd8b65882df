import re
from dataclasses import dataclass
from pathlib import Path

from irlpi.errors import InputError
from irlpi.liberty.reader import parse_library

# library attributes that are copied to every written library, with their field names
COPIED_NUMBERS = (
    ("input_threshold_pct_rise", "input_threshold_rise"),
    ("input_threshold_pct_fall", "input_threshold_fall"),
    ("output_threshold_pct_rise", "output_threshold_rise"),
    ("output_threshold_pct_fall", "output_threshold_fall"),
    ("slew_lower_threshold_pct_rise", "slew_lower_rise"),
    ("slew_upper_threshold_pct_rise", "slew_upper_rise"),
    ("slew_lower_threshold_pct_fall", "slew_lower_fall"),
    ("slew_upper_threshold_pct_fall", "slew_upper_fall"),
    ("slew_derate_from_library", "slew_derate"),
    ("nom_process", "nominal_process"),
    ("nom_temperature", "nominal_temperature"),
    ("nom_voltage", "nominal_voltage"),
)
UNIT = re.compile(r"^\s*(\d+(?:\.\d*)?)\s*([a-zA-Z]+)\s*$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


@dataclass(frozen=True)
class LibertyHeader:
    path: Path
    time_unit: float
    capacitance_unit: float
    voltage_unit: float
    current_unit: float
    leakage_power_unit: float
    resistance_unit: float
    time_unit_text: str
    capacitance_unit_text: tuple
    voltage_unit_text: str
    current_unit_text: str
    leakage_power_unit_text: str
    resistance_unit_text: str
    input_threshold_rise: float
    input_threshold_fall: float
    output_threshold_rise: float
    output_threshold_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float
    nominal_voltage: float
    nominal_temperature: float
    nominal_process: float
    operating_conditions: str
    voltage: float
    temperature: float
    slew_index: tuple
    load_index: tuple


def _header_text(path):
    lines = []
    with open(path, encoding="utf-8", errors="replace") as stream:
        for line in stream:
            if re.match(r"\s*cell\s*\(", line):
                return "".join(lines)
            lines.append(line)
    raise InputError("no cell group found; not a cell library", path)


def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise InputError("kit Liberty not found", path)
    library = parse_library(path, _header_text(path), open_ended=True)

    def need(name):
        attribute = library.attribute(name)
        if attribute is None:
            raise InputError(f"library header has no {name}", path)
        return attribute.value, attribute.line

    def number(name):
        value, line = need(name)
        try:
            return float(value)
        except (TypeError, ValueError):
            raise InputError(f"{name} is not a number: {value}", path, line) from None

    def unit(name, base):
        text, line = need(name)
        match = UNIT.match(text)
        if not match:
            raise InputError(f"{name} is not a unit: {text}", path, line)
        scale, symbol = match.groups()
        return text, float(scale) * _unit_scale(symbol, base, name, path, line)

    capacitance_args, capacitance_line = need("capacitive_load_unit")
    if not isinstance(capacitance_args, tuple) or len(capacitance_args) != 2:
        raise InputError("capacitive_load_unit needs a value and a unit", path, capacitance_line)
    try:
        capacitance = float(capacitance_args[0]) * _unit_scale(
            capacitance_args[1], "f", "capacitive_load_unit", path, capacitance_line)
    except ValueError:
        raise InputError("capacitive_load_unit value is not a number", path, capacitance_line) from None

    conditions_name, _ = need("default_operating_conditions")
    conditions = [group for group in library.walk()
                  if group.name == "operating_conditions" and group.arguments == (conditions_name,)]
    if not conditions:
        raise InputError(f"operating_conditions ({conditions_name}) not found", path)
    try:
        voltage = float(conditions[0].attribute("voltage").value)
        temperature = float(conditions[0].attribute("temperature").value)
    except (AttributeError, TypeError, ValueError):
        raise InputError(f"operating_conditions ({conditions_name}) lacks voltage or temperature",
                         path, conditions[0].line) from None

    slew_index, load_index = _delay_index(library, path)

    time_text, time_scale = unit("time_unit", "s")
    voltage_text, voltage_scale = unit("voltage_unit", "v")
    current_text, current_scale = unit("current_unit", "a")
    leakage_text, leakage_scale = unit("leakage_power_unit", "w")
    resistance_text, resistance_scale = unit("pulling_resistance_unit", "ohm")
    return LibertyHeader(
        path=path,
        time_unit=time_scale,
        capacitance_unit=capacitance,
        voltage_unit=voltage_scale,
        current_unit=current_scale,
        leakage_power_unit=leakage_scale,
        resistance_unit=resistance_scale,
        time_unit_text=time_text,
        capacitance_unit_text=capacitance_args,
        voltage_unit_text=voltage_text,
        current_unit_text=current_text,
        leakage_power_unit_text=leakage_text,
        resistance_unit_text=resistance_text,
        **{field: number(name) for name, field in COPIED_NUMBERS},
        operating_conditions=conditions_name,
        voltage=voltage,
        temperature=temperature,
        slew_index=slew_index,
        load_index=load_index,
    )


def _delay_index(library, path):
    for group in library.walk():
        if group.name != "lu_table_template":
            continue
        variables = (_value(group, "variable_1"), _value(group, "variable_2"))
        if variables != ("input_net_transition", "total_output_net_capacitance"):
            continue
        try:
            return (tuple(_numbers(group.attribute("index_1").value)),
                    tuple(_numbers(group.attribute("index_2").value)))
        except (AttributeError, ValueError):
            raise InputError("delay template has no numeric index_1 and index_2", path, group.line) from None
    raise InputError("no delay template over input_net_transition and total_output_net_capacitance", path)


def _value(group, name):
    attribute = group.attribute(name)
    return "" if attribute is None else attribute.value


def _numbers(arguments):
    values = [float(item) for argument in arguments for item in argument.split(",") if item.strip()]
    if not values or values != sorted(values) or len(set(values)) != len(values):
        raise ValueError("index is not strictly increasing")
    return values


def _unit_scale(symbol, base, name, path, line):
    symbol = symbol.lower()
    if symbol.endswith(base):
        prefix = symbol[:-len(base)]
        if prefix in SCALE:
            return SCALE[prefix]
    raise InputError(f"{name} has an unknown unit '{symbol}'", path, line)
