from irlpi.errors import InputError, IrlpiError
from irlpi.kit.layers import read_rcx
from irlpi.kit.section import net_capacitance_bound
from irlpi.kit.lef import read_tech_lef

MAX_DOUBLINGS = 8


class TableIndexError(IrlpiError):
    pass


def extend_index(kit_index, largest, name="load index", unit="fF"):
    """The kit's index, doubled at its top until it reaches the largest value of the domain."""
    index = [float(value) for value in kit_index]
    if not index or index != sorted(index) or index[0] <= 0:
        raise TableIndexError(f"{name} {kit_index} is not increasing and positive")
    for _ in range(MAX_DOUBLINGS):
        if index[-1] >= largest:
            return tuple(index)
        index.append(index[-1] * 2)
    if index[-1] >= largest:
        return tuple(index)
    raise TableIndexError(f"{largest:.4g} {unit} needs more than {MAX_DOUBLINGS} doublings of the {name}")


def subdivide(index, start, parts):
    """The index with every interval from start upward split into parts steps of equal ratio.

    The added points are rounded to four significant digits, so that the
    simulated value and the one written to Liberty are the same number.
    """
    if parts < 1 or start not in index:
        raise TableIndexError(f"cannot split the index {tuple(index)} from {start:g} into {parts} steps")
    points = [index[0]]
    for low, high in zip(index, index[1:]):
        if low >= start:
            points += [float(f"{low * (high / low) ** (step / parts):.4g}") for step in range(1, parts)]
        points.append(high)
    if points != sorted(set(points)):
        raise TableIndexError(f"the index {tuple(index)} split into {parts} steps repeats a point")
    return tuple(points)


def require_covered(index, capacitance, label):
    """Refuse a net whose total capacitance lies beyond the table."""
    if capacitance > index[-1]:
        raise TableIndexError(
            f"{label}: total capacitance {capacitance:.6g} fF lies beyond the load index, "
            f"which ends at {index[-1]:.6g} fF; rerun irlpi char with this net in study.toml")
    return capacitance


def domain_nets(study, layer):
    """Width and spacing of every victim the study can build on its layer."""
    baseline_pitch = study.baseline_width_um + layer.min_spacing(study.baseline_width_um)
    nets = set()
    for width in study.widths_um:
        nets.add((width, layer.min_spacing(width)))
        if width < study.baseline_width_um:
            nets.add((width, round(baseline_pitch - width, 6)))
    return sorted(nets)


def domain_capacitance(kit, study):
    """Largest wire capacitance in the study domain, at its Miller factor and longest length."""
    layers = read_tech_lef(kit.tech_lef)
    if study.layer not in layers:
        raise InputError(f"layer {study.layer} is not a routing layer of the tech LEF", kit.tech_lef)
    layer = layers[study.layer]
    number = int(study.layer.lstrip("M"))
    rules = read_rcx(kit.rcx_rules)
    length = max(study.all_lengths_um)
    return max(net_capacitance_bound(layer, rules, number, width, spacing, length, study.miller)
               for width, spacing in domain_nets(study, layer))
