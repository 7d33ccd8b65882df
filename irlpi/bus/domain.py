import math

from irlpi.bus.run import MAX_SEGMENTS
from irlpi.char.cells import load_cells
from irlpi.errors import InputError

# cells of a bus and the study list each must belong to
CELL_LISTS = {"driver": "drivers", "receiver": "receivers", "aggressor_driver": "aggressor_drivers"}


def outside_domain(study, length_um=None, width_um=None, keep_pitch_of_um=None, receiver_load=None, driver=None,
                   receiver=None, aggressor_driver=None, layer=None, aggressors=None):
    """The first value outside the study domain, as its name and the reason; None when all lie inside.

    Values left at None are not judged.
    """

    def span(values, keys, unit=""):
        return f"lies outside the study's span of {min(values):g} to {max(values):g}{unit} ({keys} in {study.path})"

    lengths, loads = study.all_lengths_um, study.all_receiver_loads
    if length_um is not None and not min(lengths) <= length_um <= max(lengths):
        return "length_um", span(lengths, "domain.lengths_um and held_out.lengths_um", " um")
    if receiver_load is not None and not min(loads) <= receiver_load <= max(loads):
        return "receiver_load", span(loads, "domain.receiver_loads and held_out.receiver_loads")
    widths = ", ".join(f"{value:g} um" for value in study.widths_um)
    for name, width in (("width_um", width_um), ("keep_pitch_of_um", keep_pitch_of_um)):
        if width is not None and not any(math.isclose(width, allowed, abs_tol=1e-9) for allowed in study.widths_um):
            return name, f"is not one of the study's widths ({widths}, domain.widths_um in {study.path})"
    for name, cell in (("driver", driver), ("receiver", receiver), ("aggressor_driver", aggressor_driver)):
        key = CELL_LISTS[name]
        allowed = getattr(study, key)
        if cell is not None and cell not in allowed:
            return name, f"is not in domain.{key} of {study.path} (allowed: {', '.join(allowed)})"
    if layer is not None and layer != study.layer:
        return "layer", f"is not the study layer ({study.layer}, domain.layer of {study.path})"
    if aggressors is not None and aggressors != study.aggressors:
        return "aggressors", (f"is not the study's aggressor count of {study.aggressors} (domain.aggressors in "
                              f"{study.path})")
    return None


def checked_run_setup(record, path):
    """A bus record's corner, segment count and cells, each refused with the file and key named."""
    if not isinstance(record["corner"], str) or not record["corner"]:
        raise InputError(f"bus record corner {record['corner']!r} is not a name", path)
    segments = record["segments"]
    if not _whole(segments) or not 1 <= segments <= MAX_SEGMENTS:
        raise InputError(f"bus record segments {segments!r} is not a whole number from 1 to {MAX_SEGMENTS}", path)
    cells = load_cells()
    for key in ("victim_driver", "aggressor_driver", "receiver"):
        if not isinstance(record[key], str) or record[key] not in cells:
            raise InputError(f"bus record {key} {record[key]!r} is not a cell of the cell table", path)


def checked_record(record, path, study=None):
    """A bus record's run, cells, loads and segments checked, and when a study is given its domain too.

    Every refusal names the record's file and key.
    """

    def refuse(key, value, reason):
        raise InputError(f"bus record {key} {value!r} {reason}", path)

    if not isinstance(record["run"], str) or not record["run"]:
        refuse("run", record["run"], "is not a name")
    checked_run_setup(record, path)
    load = record["receiver_load_inputs"]
    if not _number(load) or not 0 < load < math.inf:
        refuse("receiver_load_inputs", load, "is not a positive number")

    bus = record["bus"]
    if not isinstance(bus, dict):
        refuse("bus", bus, "is not a bus entry")
    for name in ("length_um", "width_um"):
        value = bus.get(name)
        if not _number(value) or not 0 < value < math.inf:
            refuse(f"bus.{name}", value, "is not a positive number")
    wires = bus.get("wires")
    if not _whole(wires) or wires < 1 or wires % 2 == 0:
        refuse("bus.wires", wires, "is not an odd count of wires")
    if not isinstance(bus.get("layer"), str):
        refuse("bus.layer", bus.get("layer"), "is not a layer name")
    if study is None:
        return record

    # each domain value and the record key it is read from
    keys = {"length_um": ("bus.length_um", bus["length_um"]), "width_um": ("bus.width_um", bus["width_um"]),
            "receiver_load": ("receiver_load_inputs", load), "driver": ("victim_driver", record["victim_driver"]),
            "receiver": ("receiver", record["receiver"]),
            "aggressor_driver": ("aggressor_driver", record["aggressor_driver"]), "layer": ("bus.layer", bus["layer"]),
            "aggressors": ("bus.wires", wires)}
    values = {name: value for name, (_, value) in keys.items()} | {"aggressors": wires - 1}
    found = outside_domain(study, **values)
    if found is not None:
        name, reason = found
        key, value = keys[name]
        refuse(key, value, f"(so {wires - 1} aggressors) {reason}" if name == "aggressors" else reason)
    return record


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)
