import hashlib
import json
import math
from pathlib import Path

from irlpi.errors import InputError

DIGEST = "digest"
# quiet figures converted from the deck's seconds to ps when the record is written
TIME_FIGURES = ("delay", "near_delay", "near_slew", "far_delay", "far_slew")
UNITS = {
    "quiet": {"delay": "ps", "near_delay": "ps", "near_slew": "ps", "far_delay": "ps", "far_slew": "ps",
              "crossings": "count", "glitch_peak": "V", "disturbance": "V"},
    "bus": {"width_um": "um", "spacing_um": "um", "pitch_um": "um", "length_um": "um", "thickness_um": "um",
            "below_um": "um", "above_um": "um", "resistance_ohm_per_um": "ohm/um", "ground_ff_per_um": "fF/um",
            "coupling_ff_per_um": "fF/um", "setrc_capacitance_ff_per_um": "fF/um", "permittivity": "relative",
            "wires": "count", "victim": "wire index", "layer_number": "metal number"},
    "totals": {"resistance_ohm": "ohm", "ground_f": "F", "coupling_f": "F", "quiet_f": "F"},
    "refinement": {"from": "segments", "to": "segments", "change_ps": "ps"},
    "segments": "count",
    "receiver_load_inputs": "INVx1 inputs",
    "receiver_load_f": "F",
    "quiet_total_ff": "fF",
    "quiet_total_ff_setrc": "fF",
}


def record_digest(record):
    """SHA-256 of the record's canonical JSON, its own digest left out."""
    body = {key: value for key, value in record.items() if key != DIGEST}
    text = json.dumps(body, sort_keys=True, separators=(",", ":"), ensure_ascii=False, allow_nan=False)
    return hashlib.sha256(text.encode("utf-8")).hexdigest()


def sealed(record):
    """The record with the units of its figures and the digest of the whole."""
    result = {key: value for key, value in record.items() if key != DIGEST}
    result["units"] = UNITS
    result[DIGEST] = record_digest(result)
    return result


def plain_name(name):
    """Whether name is one folder name, neither a path nor . or .."""
    return name not in ("", ".", "..") and Path(name).name == name and "\0" not in name


def json_object(path, kind):
    """The JSON object in a file, refused with the file named when it cannot be read or is not an object."""
    try:
        record = json.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise InputError(f"cannot be read as a {kind} ({error})", path) from None
    if not isinstance(record, dict):
        raise InputError(f"is not a {kind} (a JSON object)", path)
    return record


def load_record(path, keys=()):
    """A bus record as written by irlpi bus, refused unless its digest and units hold and it has every key."""
    record = json_object(path, "bus record")

    # a figure that JSON only reads as NaN or Infinity is named before the digest is judged
    for key, value in _numbers(record):
        if not math.isfinite(value):
            raise InputError(f"bus record {key} is {value!r}, not a finite number", path)
    stored = record.get(DIGEST)
    if stored is None and record.get("units") == UNITS:
        raise InputError(f"bus record has no {DIGEST} though it is in the present format, so it was edited after "
                         f"irlpi bus wrote it; run irlpi bus again", path)
    if stored is None:
        raise InputError(f"bus record has no {DIGEST}; it predates digests, so run irlpi bus again or bring it "
                         f"up to date with tools/migrate_bus_records.py", path)
    if stored != record_digest(record):
        raise InputError(f"bus record's {DIGEST} does not match its content, so the file was edited or is "
                         f"damaged; run irlpi bus again", path)
    if record.get("units") != UNITS:
        raise InputError("bus record units are not those this irlpi writes; bring the record up to date with "
                         "tools/migrate_bus_records.py or run irlpi bus again", path)

    missing = [key for key in keys if key not in record]
    if missing:
        raise InputError(f"bus record has no {', '.join(missing)}", path)
    return record


def _numbers(entry, prefix=""):
    if isinstance(entry, dict):
        for key, value in entry.items():
            yield from _numbers(value, f"{prefix}{key}.")
    elif isinstance(entry, list):
        for index, value in enumerate(entry):
            yield from _numbers(value, f"{prefix}{index}.")
    elif isinstance(entry, float):
        yield prefix[:-1], entry
