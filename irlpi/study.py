import tomllib
from dataclasses import dataclass
from pathlib import Path

from irlpi.char.cells import load_cells
from irlpi.errors import InputError
from irlpi.kit.lef import read_tech_lef
from irlpi.project import project_path

STUDY = project_path("study.toml")

# the tables of a study file and the keys each may hold
KEYS = {
    "domain": ("layer", "lengths_um", "widths_um", "drivers", "receivers", "aggressor_drivers", "receiver_loads",
               "aggressors", "miller", "skew_ps", "baseline"),
    "domain.baseline": ("width_um",),
    "held_out": ("lengths_um", "receiver_loads"),
}
CELL_KEYS = ("drivers", "receivers", "aggressor_drivers")


@dataclass(frozen=True)
class Study:
    path: Path
    layer: str
    lengths_um: tuple
    widths_um: tuple
    baseline_width_um: float
    drivers: tuple
    receivers: tuple
    aggressor_drivers: tuple
    receiver_loads: tuple
    aggressors: int
    miller: float
    # aggressor skew span of the sweeps, low and high, in ps
    skew_ps: tuple
    held_out_lengths_um: tuple
    held_out_receiver_loads: tuple

    @property
    def all_lengths_um(self):
        return tuple(sorted(set(self.lengths_um) | set(self.held_out_lengths_um)))

    @property
    def all_receiver_loads(self):
        return tuple(sorted(set(self.receiver_loads) | set(self.held_out_receiver_loads)))


def read_study(path=STUDY):
    path = Path(path)
    raw = _load(path)
    _check_names(raw, path)
    domain, held_out = raw["domain"], raw["held_out"]

    def positive_list(section, name, key):
        values = section.get(key)
        if not isinstance(values, list) or not values:
            raise InputError(f"{name}.{key} must be a non-empty list", path)
        for value in values:
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 < value < float("inf"):
                raise InputError(f"{name}.{key} holds {value!r}, which is not a positive number", path)
        if len(set(values)) != len(values):
            raise InputError(f"{name}.{key} repeats a value", path)
        return tuple(float(value) for value in values)

    lengths = positive_list(domain, "domain", "lengths_um")
    loads = positive_list(domain, "domain", "receiver_loads")
    held_lengths = positive_list(held_out, "held_out", "lengths_um")
    held_loads = positive_list(held_out, "held_out", "receiver_loads")
    shared = sorted(set(lengths) & set(held_lengths)) + sorted(set(loads) & set(held_loads))
    if shared:
        raise InputError(f"held-out values {shared} are also training values", path)

    baseline = domain["baseline"].get("width_um")
    widths = positive_list(domain, "domain", "widths_um")
    if baseline not in widths:
        raise InputError("domain.baseline.width_um must be one of domain.widths_um", path)
    miller = domain.get("miller")
    if not isinstance(miller, (int, float)) or isinstance(miller, bool) or not 0 <= miller <= 2:
        raise InputError("domain.miller must lie between 0 and 2", path)
    aggressors = domain.get("aggressors")
    if not isinstance(aggressors, int) or isinstance(aggressors, bool) or aggressors < 0:
        raise InputError("domain.aggressors must be a count", path)
    skew = domain.get("skew_ps")
    if (not isinstance(skew, list) or len(skew) != 2
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in skew)
            or not -float("inf") < skew[0] < skew[1] < float("inf")):
        raise InputError("domain.skew_ps must be two finite numbers, low and high", path)
    layer = domain.get("layer")
    if not isinstance(layer, str):
        raise InputError("domain.layer must name a routing layer", path)

    cells = _cells(domain, path)
    return Study(path, layer, lengths, widths, float(baseline), cells["drivers"], cells["receivers"],
                 cells["aggressor_drivers"], loads, aggressors, float(miller),
                 (float(skew[0]), float(skew[1])), held_lengths, held_loads)


def _load(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise InputError("study domain not found", path) from None
    except UnicodeDecodeError:
        raise InputError("not UTF-8 text, so not a TOML study file", path) from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"not valid TOML ({error})", path) from None
    except OSError as error:
        raise InputError(f"cannot be read ({error.strerror})", path) from None


def _check_names(raw, path):
    """Refuse unknown or missing tables and unknown keys, so that a misspelt name is never read as absent."""
    unknown = [f"table [{name}]" if isinstance(value, dict) else f"key {name}"
               for name, value in raw.items() if name not in ("domain", "held_out")]
    if unknown:
        raise InputError(f"unknown {', '.join(unknown)} (a study file holds [domain] and [held_out])", path)

    for name, keys in KEYS.items():
        table = raw
        for part in name.split("."):
            table = table.get(part)
            if table is None:
                raise InputError(f"[{name}] is missing", path)
            if not isinstance(table, dict):
                raise InputError(f"{name} must be a table", path)
        extra = [f"{name}.{key}" for key in table if key not in keys]
        if extra:
            raise InputError(f"unknown key {', '.join(extra)} (known in [{name}]: {', '.join(keys)})", path)


def _cells(domain, path):
    """The cell lists of the domain, each cell a member of the cell table and each driver sequential."""
    table = load_cells()
    lists = {}
    for key in CELL_KEYS:
        values = domain.get(key)
        if not isinstance(values, list) or not values or not all(isinstance(value, str) for value in values):
            raise InputError(f"domain.{key} must be a non-empty list of cell names", path)
        for name in values:
            if name not in table:
                raise InputError(f"domain.{key} holds {name}, which is not in the cell table", path)
        lists[key] = tuple(values)
    for name in lists["drivers"]:
        if not table[name].storage:
            raise InputError(f"domain.drivers holds {name}, which is not a sequential cell", path)
    return lists


def check_layer(study, kit):
    """Refuse a study layer that is not a routing layer of the kit's tech LEF."""
    layers = read_tech_lef(kit.tech_lef)
    if study.layer not in layers:
        raise InputError(f"domain.layer {study.layer} is not a routing layer of the kit "
                         f"(its tech LEF has {', '.join(layers)})", study.path)
