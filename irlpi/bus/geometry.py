import dataclasses
import math
import re
from dataclasses import dataclass

from irlpi.errors import InputError, IrlpiError
from irlpi.kit.layers import DEFAULT_CONTEXT, context_fault, minimum_width_capacitance, read_rcx, read_setrc
from irlpi.kit.lef import TOLERANCE_UM, check_width, read_tech_lef
from irlpi.kit.section import fitted_section, wide_figures
from irlpi.spice.cache import CacheError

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
    # cross-section fitted to the rules of the context; a height is None on an open side, and all four
    # are None for a minimum-width bus in a context whose fit fails
    thickness_um: float | None
    below_um: float | None
    above_um: float | None
    permittivity: float | None

    @property
    def neighbours(self):
        return 2 if self.wires > 1 else 0

    def to_json(self):
        return dataclasses.asdict(self)


def build_bus(kit, layer="M7", length_um=300, width_um=None, spacing_um=None, aggressors=8,
              keep_pitch_of_um=None, context=DEFAULT_CONTEXT, cache_folder=None):
    if not (isinstance(length_um, (int, float)) and math.isfinite(length_um) and length_um > 0):
        raise IrlpiError(f"bus length must be positive, not {length_um}")
    if not isinstance(aggressors, int) or aggressors % 2 or not 0 <= aggressors <= MAX_AGGRESSORS:
        raise IrlpiError(f"aggressors must be an even number from 0 to {MAX_AGGRESSORS}, not {aggressors}")
    if spacing_um is not None and keep_pitch_of_um is not None:
        raise IrlpiError("give a spacing or a pitch to keep, not both")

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

    # capacitance: the rules' figures at the minimum width, scaled for a wider wire by the fitted section
    ground_minimum, coupling_minimum = minimum_width_capacitance(routing, rules, number, spacing, context,
                                                                 neighbours=aggressors > 0)
    section = _section(rules, number, context, routing.width, width, cache_folder)
    if abs(width - routing.width) <= TOLERANCE_UM:
        ground, coupling = ground_minimum, coupling_minimum
    else:
        ground, coupling = wide_figures(section, ground_minimum, coupling_minimum, routing.width, width, spacing)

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
        ground_ff_per_um=ground,
        coupling_ff_per_um=coupling,
        setrc_capacitance_ff_per_um=setrc_capacitance,
        context=context,
        thickness_um=None if section is None else section.section.thickness_um,
        below_um=None if section is None else section.section.below_um,
        above_um=None if section is None else section.section.above_um,
        permittivity=None if section is None else section.section.permittivity,
    )


def _section(rules, number, context, minimum_width, width, cache_folder):
    """The fitted cross-section, or None at the minimum width where the rules' figures need none.

    A fit is read from cache_folder but not written there, because a bus is
    built before the work folder is taken; save_fits writes it afterwards.

    A context whose fit fails (M1/M9 ends on a bound) can still carry a
    minimum-width bus, whose capacitance is the rules' own, but no wide wire
    and no thickness.
    """
    try:
        return fitted_section(rules, number, context, minimum_width, cache_folder, write=False)
    except CacheError:
        raise
    except IrlpiError:
        if abs(width - minimum_width) <= TOLERANCE_UM:
            return None
        raise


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
