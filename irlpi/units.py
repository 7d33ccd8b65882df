import math
import re
from decimal import Decimal

from irlpi.errors import IrlpiError

PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0, "k": 3, "M": 6}

_QUANTITY = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*(\S*)")


def parse_quantity(text, unit):
    match = _QUANTITY.fullmatch(str(text).strip())
    suffix = match.group(2) if match else ""
    prefix = suffix[:-len(unit)] if suffix.endswith(unit) else None
    if prefix not in PREFIXES:
        known = ", ".join(f"{name}{unit}" for name in PREFIXES)
        raise IrlpiError(f"'{text}' is not a quantity in {unit} (a number and one of {known})")

    # decimal scaling keeps 300um at exactly the float nearest 3e-4
    value = float(Decimal(match.group(1)).scaleb(PREFIXES[prefix]))
    if not math.isfinite(value):
        raise IrlpiError(f"'{text}' is too large to be a quantity in {unit}")
    return value


def parse_range(text, unit):
    parts = str(text).split(":")
    if len(parts) != 2:
        raise IrlpiError(f"'{text}' is not a range in {unit} (low:high, e.g. 0{unit}:1{unit})")

    low, high = (parse_quantity(part, unit) for part in parts)
    if not low < high:
        raise IrlpiError(f"range '{text}' must run from low to high")
    return low, high
