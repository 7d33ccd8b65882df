import dataclasses
import math
import re
from dataclasses import dataclass

from irlpi.errors import InputError, IrlpiError
from irlpi.kit.layers import (ASPECT_RATIO, DEFAULT_CONTEXT, REPORTED_ASPECT_RATIOS, context_fault,
                               minimum_width_capacitance, read_rcx, read_setrc, wide_ground)
from irlpi.kit.lef import TOLERANCE_UM, check_width, read_tech_lef

MAX_AGGRESSORS = 8

# spacings derived from a pitch are rounded to 1e-6 um to drop float noise
GRID_DIGITS = 6

_LAYER_NAME = re.compile(r"M(\d+)")


@dataclass(frozen=True)
class Bus:
    layer: str
    layer_number: int
    width_um: float
    spacing_um: float
    pitch_um: float
    length_um: float
    wires: int
    victim: int
    resistance_ohm_per_um: float
    ground_ff_per_um: float
    coupling_ff_per_um: float
    setrc_capacitance_ff_per_um: float
    context: str
    aspect_ratio: float
    # (aspect ratio, ground fF/um) for each reported ratio
    ground_ff_per_um_by_aspect_ratio: tuple

    @property
    def neighbours(self):
        return 2 if self.wires > 1 else 0

    def to_json(self):
        record = dataclasses.asdict(self)
        record["ground_ff_per_um_by_aspect_ratio"] = {
            f"{ratio:g}": ground for ratio, ground in self.ground_ff_per_um_by_aspect_ratio}
        return record


def build_bus(kit, layer="M7", length_um=300, width_um=None, spacing_um=None, aggressors=8,
              keep_pitch_of_um=None, context=DEFAULT_CONTEXT, aspect_ratio=ASPECT_RATIO):
    if not (isinstance(length_um, (int, float)) and math.isfinite(length_um) and length_um > 0):
        raise IrlpiError(f"bus length must be positive, not {length_um}")
    if not isinstance(aggressors, int) or aggressors % 2 or not 0 <= aggressors <= MAX_AGGRESSORS:
        raise IrlpiError(f"aggressors must be an even number from 0 to {MAX_AGGRESSORS}, not {aggressors}")
    if spacing_um is not None and keep_pitch_of_um is not None:
        raise IrlpiError("give a spacing or a pitch to keep, not both")
    if not (isinstance(aspect_ratio, (int, float)) and math.isfinite(aspect_ratio) and aspect_ratio > 0):
        raise IrlpiError(f"aspect ratio must be positive, not {aspect_ratio}")

    # layer and context
    layers = read_tech_lef(kit.tech_lef)
    setrc = read_setrc(kit.set_rc)
    rules = read_rcx(kit.rcx_rules)
    routing, number = _routing_layer(kit, layers, setrc, rules, layer, context)

    # width and spacing
    width = routing.width if width_um is None else _width("--width", routing, width_um)
    if keep_pitch_of_um is not None:
        baseline = _width("--keep-pitch-of", routing, keep_pitch_of_um)
        spacing_um = round(baseline + routing.min_spacing(baseline) - width, GRID_DIGITS)
    minimum = routing.min_spacing(width)
    spacing = minimum if spacing_um is None else spacing_um
    if spacing < minimum - TOLERANCE_UM:
        option = "--keep-pitch-of" if keep_pitch_of_um is not None else "--spacing"
        raise InputError(
            f"{option}: {layer} spacing {spacing:g} um is below the minimum {minimum:g} um at width {width:g} um",
            routing.path,
            routing.line,
        )

    # resistance
    resistance, setrc_capacitance = setrc[layer]
    scale = width / routing.width

    # capacitance
    ground_minimum, coupling = minimum_width_capacitance(routing, rules, number, spacing, context,
                                                         neighbours=aggressors > 0)
    grounds = tuple((ratio, wide_ground(ground_minimum, routing.width, width, ratio))
                    for ratio in REPORTED_ASPECT_RATIOS)

    return Bus(
        layer=layer,
        layer_number=number,
        width_um=width,
        spacing_um=spacing,
        pitch_um=round(width + spacing, GRID_DIGITS),
        length_um=float(length_um),
        wires=aggressors + 1,
        victim=aggressors // 2,
        resistance_ohm_per_um=resistance / scale,
        ground_ff_per_um=wide_ground(ground_minimum, routing.width, width, aspect_ratio),
        coupling_ff_per_um=coupling,
        setrc_capacitance_ff_per_um=setrc_capacitance,
        context=context,
        aspect_ratio=float(aspect_ratio),
        ground_ff_per_um_by_aspect_ratio=grounds,
    )


def _width(option, routing, width_um):
    try:
        return check_width(routing, width_um)
    except InputError as error:
        raise InputError(f"{option}: {error.reason}", error.path, error.line) from None


def _routing_layer(kit, layers, setrc, rules, layer, context):
    """The LEF layer and its number, refused unless it has set_layer_rc and rules rows in the context."""
    match = _LAYER_NAME.fullmatch(layer)
    line = None
    if layer not in layers or match is None:
        reason, path = f"--layer {layer} is not a metal routing layer of the tech LEF", str(kit.tech_lef)
    elif layer not in setrc:
        reason, path = f"--layer {layer} has no set_layer_rc entry", str(kit.set_rc)
    else:
        fault = context_fault(rules, int(match.group(1)), context)
        if fault is None:
            return layers[layer], int(match.group(1))
        reason, path, line = fault

    known = [name for name in layers if _LAYER_NAME.fullmatch(name) and name in setrc
             and context_fault(rules, int(name[1:]), context) is None]
    raise InputError(f"{reason} (layers with set_layer_rc and rules rows in --context {context}: "
                     f"{' '.join(known) or 'none'})", path, line)
