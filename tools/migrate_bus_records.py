import dataclasses
import json
import math
import sys
from pathlib import Path

from irlpi.bus.geometry import Bus, build_bus
from irlpi.errors import InputError, IrlpiError
from irlpi.kit.paths import kit_from_environment

COMMAND = "python tools/migrate_bus_records.py RECORD..."
TOOL = "tools/migrate_bus_records.py"
NOTE = f"; bus entry rewritten by {TOOL}"

# fields of the bus entry before the fitted cross-section
OLD_FIELDS = ("aspect_ratio", "ground_ff_per_um_by_aspect_ratio")
# figures the ladder is built from; the record's measurements belong to these
LADDER_FIELDS = ("resistance_ohm_per_um", "ground_ff_per_um", "coupling_ff_per_um", "setrc_capacitance_ff_per_um",
                 "pitch_um", "spacing_um", "width_um", "wires")
RELATIVE = 1e-9


def same(built, stored):
    if isinstance(built, bool) or isinstance(stored, bool):
        return built is stored
    if isinstance(built, float) and isinstance(stored, (int, float)):
        return math.isclose(built, stored, rel_tol=RELATIVE, abs_tol=0.0)
    return type(built) is type(stored) and built == stored


def migrated(kit, record, path):
    """The record with its bus entry built again from the kit, refused if a figure would change."""
    if not isinstance(record, dict) or not isinstance(record.get("bus"), dict):
        raise InputError("has no bus entry", path)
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

    result = dict(record)
    result["bus"] = built
    generated = record.get("generated_by")
    if isinstance(generated, str) and not generated.endswith(NOTE):
        result["generated_by"] = generated + NOTE
    return result


def section_text(bus):
    heights = ", ".join(f"{side} {'open' if bus[name] is None else format(bus[name] * 1e3, '.1f') + ' nm'}"
                        for side, name in (("below", "below_um"), ("above", "above_um")))
    return (f"{bus['layer']} {bus['width_um']:g} um at {bus['spacing_um']:g} um in {bus['context']}: ground "
            f"{bus['ground_ff_per_um']:.6g} fF/um, coupling {bus['coupling_ff_per_um']:.6g} fF/um, thickness "
            f"{bus['thickness_um'] * 1e3:.1f} nm, {heights}, permittivity {bus['permittivity']:.3f}")


def main(paths):
    kit = kit_from_environment()
    refused = 0
    for name in paths:
        path = Path(name)
        try:
            try:
                text = path.read_text(encoding="utf-8")
                record = json.loads(text)
            except (OSError, UnicodeDecodeError, ValueError) as error:
                raise InputError(f"cannot be read as a bus record ({error})", path) from None
            result = migrated(kit, record, path)
        except IrlpiError as error:
            print(f"migrate_bus_records: refused {error}", file=sys.stderr)
            refused += 1
            continue

        written = json.dumps(result, indent=2, sort_keys=True) + "\n"
        state = "unchanged" if written == text else "rewritten"
        if state == "rewritten":
            path.write_text(written, encoding="utf-8")
        dropped = [key for key in OLD_FIELDS if key in record["bus"]]
        print(f"{path}: {state}, {section_text(result['bus'])}"
              + (f"; dropped {', '.join(dropped)}" if dropped else ""))
    return 1 if refused else 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(f"usage: {COMMAND}")
    try:
        sys.exit(main(sys.argv[1:]))
    except IrlpiError as error:
        raise SystemExit(f"migrate_bus_records: {error}") from None
