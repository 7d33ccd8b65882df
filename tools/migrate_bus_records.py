import dataclasses
import json
import math
import sys
from pathlib import Path

from irlpi.bus.geometry import Bus, build_bus
from irlpi.bus.record import DIGEST, UNITS, record_digest, sealed
from irlpi.errors import InputError, IrlpiError
from irlpi.kit.paths import kit_from_environment

COMMAND = "python tools/migrate_bus_records.py [--keep-bus] RECORD..."
TOOL = "tools/migrate_bus_records.py"
NOTE = f"; bus entry rewritten by {TOOL}"
FORMAT_NOTE = f"; units and digest set by {TOOL}"
CONVERTED_NOTE = f"; quiet near_delay and near_slew converted from s to ps, units and digest set by {TOOL}"

# the units entry before every figure had one; near_delay and near_slew were in seconds then
OLD_UNITS = {"delay": "ps", "far_delay": "ps", "far_slew": "ps", "glitch_peak": "V"}
SECONDS = ("near_delay", "near_slew")
# a quiet figure in seconds lies far below this, one in ps far above
LARGEST_SECONDS = 1e-6
PICOSECOND = 1e-12

# fields of the bus entry before the fitted cross-section
OLD_FIELDS = ("aspect_ratio", "ground_ff_per_um_by_aspect_ratio")
# figures the ladder is built from; the record's measurements belong to these
LADDER_FIELDS = ("resistance_ohm_per_um", "ground_ff_per_um", "coupling_ff_per_um", "setrc_capacitance_ff_per_um",
                 "pitch_um", "spacing_um", "width_um", "wires")
RELATIVE = 1e-9
# the fitted cross-section's fields of the bus entry
SECTION_FIELDS = ("thickness_um", "below_um", "above_um", "permittivity")


def same(built, stored):
    if isinstance(built, bool) or isinstance(stored, bool):
        return built is stored
    if isinstance(built, float) and isinstance(stored, (int, float)):
        return math.isclose(built, stored, rel_tol=RELATIVE, abs_tol=0.0)
    return type(built) is type(stored) and built == stored


def migrated(kit, record, path, keep_bus=False):
    """The record in the present format, refused if a figure of its bus or its quiet runs would change.

    The bus entry is built again from the kit unless keep_bus, which serves hand-made
    records whose figures no kit gives.
    """
    if not isinstance(record, dict) or not isinstance(record.get("bus"), dict):
        raise InputError("has no bus entry", path)
    try:
        digest = record_digest(record)
    except ValueError:
        raise InputError("holds NaN or Infinity, which no figure of a bus record may be", path) from None
    if DIGEST in record and record[DIGEST] != digest:
        raise InputError(f"{DIGEST} does not match the record's content, so the file was edited or is damaged; "
                         f"it is not sealed again", path)
    # a record with the present units was sealed when written, so a missing digest was taken out; a record of
    # the old units whose near figures are already in ps fails the conversion to ps below
    if DIGEST not in record and record.get("units") == UNITS:
        raise InputError(f"is in the present format but has no {DIGEST}, so it was edited after irlpi bus "
                         f"wrote it; it is not sealed again", path)
    result = dict(record)
    if not keep_bus:
        result["bus"] = rebuilt_entry(kit, record, path)
    result, converted = in_ps(result, path)
    if DIGEST in record and record.get("units") == UNITS and result == record:
        return record
    generated = record.get("generated_by")
    if isinstance(generated, str):
        notes = ([] if keep_bus else [NOTE]) + [CONVERTED_NOTE if converted else FORMAT_NOTE]
        for note in notes:
            if note not in generated and not (note == FORMAT_NOTE and CONVERTED_NOTE in generated):
                generated += note
        result["generated_by"] = generated
    return sealed(result)


def in_ps(record, path):
    """The record with the quiet runs' near_delay and near_slew in ps, and whether they were converted."""
    units = record.get("units")
    if units == UNITS:
        return record, False
    if units is not None and units != OLD_UNITS:
        raise InputError(f"units {units!r} are neither the old nor the present ones", path)
    quiet = record.get("quiet")
    if quiet is None:
        return record, False
    if not isinstance(quiet, dict):
        raise InputError(f"quiet {quiet!r} is not an entry of figures by edge", path)
    result = dict(record)
    result["quiet"] = {}
    for edge, figures in quiet.items():
        if not isinstance(figures, dict):
            raise InputError(f"quiet.{edge} {figures!r} is not an entry of figures", path)
        figures = dict(figures)
        for key in SECONDS:
            value = figures.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < LARGEST_SECONDS:
                raise InputError(f"quiet.{edge}.{key} {value!r} is not a time in seconds", path)
            # divided as the reduction divided it, so that figures it stored stay equal to the record's
            figures[key] = value / PICOSECOND
        result["quiet"][edge] = figures
    return result, True


def rebuilt_entry(kit, record, path):
    """The bus entry built again from the kit, refused if a figure would change."""
    stored = record["bus"]
    names = {field.name for field in dataclasses.fields(Bus)}
    unknown = sorted(set(stored) - names - set(OLD_FIELDS))
    if unknown:
        raise InputError(f"bus entry has {', '.join(unknown)}, which no bus record carries", path)
    missing = [name for name in ("layer", "length_um", "width_um", "spacing_um", "wires", "context") + LADDER_FIELDS
               if name not in stored]
    if missing:
        raise InputError(f"bus entry has no {', '.join(dict.fromkeys(missing))}", path)
    wires = stored["wires"]
    if not isinstance(wires, int) or isinstance(wires, bool):
        raise InputError(f"bus.wires {wires!r} is not a whole number", path)

    try:
        built = build_bus(kit, stored["layer"], stored["length_um"], stored["width_um"], stored["spacing_um"],
                          wires - 1, None, stored["context"]).to_json()
    except IrlpiError as error:
        raise InputError(f"bus entry cannot be built again ({error})", path) from None

    # every figure both entries carry, the section too once a record has it
    for key, value in built.items():
        if key in stored and not same(value, stored[key]):
            raise InputError(f"bus.{key} is {stored[key]!r} in the record, but build_bus gives {value!r}; the "
                             f"record's measured figures would no longer belong to its bus", path)
    # a stored section that agrees is kept as it is, because the fit's last digits follow the BLAS thread count
    return {key: stored[key] if key in SECTION_FIELDS and key in stored else value for key, value in built.items()}


def section_text(bus):
    if bus["thickness_um"] is None:
        return f"{bus['layer']} {bus['width_um']:g} um at {bus['spacing_um']:g} um, no fitted section"
    heights = ", ".join(f"{side} {'open' if bus[name] is None else format(bus[name] * 1e3, '.1f') + ' nm'}"
                        for side, name in (("below", "below_um"), ("above", "above_um")))
    return (f"{bus['layer']} {bus['width_um']:g} um at {bus['spacing_um']:g} um in {bus['context']}: ground "
            f"{bus['ground_ff_per_um']:.6g} fF/um, coupling {bus['coupling_ff_per_um']:.6g} fF/um, thickness "
            f"{bus['thickness_um'] * 1e3:.1f} nm, {heights}, permittivity {bus['permittivity']:.3f}")


def main(words):
    keep_bus = "--keep-bus" in words
    paths = [word for word in words if word != "--keep-bus"]
    kit = None if keep_bus else kit_from_environment()
    refused = 0
    for name in paths:
        path = Path(name)
        try:
            try:
                text = path.read_text(encoding="utf-8")
                record = json.loads(text)
            except (OSError, UnicodeDecodeError, ValueError) as error:
                raise InputError(f"cannot be read as a bus record ({error})", path) from None
            result = migrated(kit, record, path, keep_bus)
        except IrlpiError as error:
            print(f"migrate_bus_records: refused {error}", file=sys.stderr)
            refused += 1
            continue

        written = json.dumps(result, indent=2, sort_keys=True) + "\n"
        state = "unchanged" if written == text else "rewritten"
        if state == "rewritten":
            path.write_text(written, encoding="utf-8")
        dropped = [key for key in OLD_FIELDS if key in record["bus"]]
        converted = record.get("units") != UNITS and isinstance(record.get("quiet"), dict)
        print(f"{path}: {state}, {section_text(result['bus'])}"
              + (f"; dropped {', '.join(dropped)}" if dropped else "")
              + ("; near_delay and near_slew now in ps" if converted else ""))
    return 1 if refused else 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(f"usage: {COMMAND}")
    try:
        sys.exit(main(sys.argv[1:]))
    except IrlpiError as error:
        raise SystemExit(f"migrate_bus_records: {error}") from None
