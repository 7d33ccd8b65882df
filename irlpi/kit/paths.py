import os
from dataclasses import dataclass
from pathlib import Path

from irlpi.errors import InputError

KIT = "asap7"
CORNERS = {"tt": "TT", "ss": "SS", "ff": "FF"}
# corners whose runs and checks have been made; the kit has files for the others too
BUILT_CORNERS = ("tt",)
THRESHOLD_FLAVOURS = {"R": "RVT"}
# an unset or empty variable falls back to the machine's install folder
ROOT_DEFAULTS = {"PDK_ROOT": Path("/opt/pdk"), "FLOW_HOME": Path("/opt/orfs/flow")}


@dataclass(frozen=True)
class Kit:
    pdk_root: Path
    flow_home: Path
    flavour: str = "R"

    @property
    def cell_netlist(self):
        return self._need(self.pdk_root / KIT / "netlist" / f"asap7sc7p5t_28_{self.flavour}.sp")

    @property
    def osdi(self):
        return self._need(self.pdk_root / KIT / "models" / "osdi" / "bsimcmg.osdi")

    def models(self, corner):
        return self._need(self.pdk_root / KIT / "models" / "ngspice" / f"7nm_{_corner(corner)}.pm")

    def liberty(self, corner):
        flavour = THRESHOLD_FLAVOURS[self.flavour]
        name = f"asap7sc7p5t_SEQ_{flavour}_{_corner(corner)}_nldm_220123.lib"
        return self._need(self.flow_home / "platforms" / KIT / "lib" / "NLDM" / name)

    @property
    def tech_lef(self):
        return self._need(self.flow_home / "platforms" / KIT / "lef" / "asap7_tech_1x_201209.lef")

    @property
    def cell_lef(self):
        name = f"asap7sc7p5t_28_{self.flavour}_1x_220121a.lef"
        return self._need(self.flow_home / "platforms" / KIT / "lef" / name)

    @property
    def set_rc(self):
        return self._need(self.flow_home / "platforms" / KIT / "setRC.tcl")

    @property
    def rcx_rules(self):
        return self._need(self.flow_home / "platforms" / KIT / "rcx_patterns.rules")

    @staticmethod
    def _need(path):
        if not path.is_file():
            raise InputError("kit file not found", path)
        return path


def _corner(corner):
    try:
        return CORNERS[corner]
    except KeyError:
        raise InputError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})") from None


def built_corner(corner):
    """Refuse a corner the kit lacks or one that has not been built yet."""
    _corner(corner)
    if corner not in BUILT_CORNERS:
        raise InputError(f"corner '{corner}' is not built yet (built: {', '.join(BUILT_CORNERS)})")
    return corner


def kit_from_environment(kit=KIT, environ=None):
    if kit != KIT:
        raise InputError(f"unknown kit '{kit}': irlpi models {KIT} only")
    environ = os.environ if environ is None else environ
    roots = {}
    for name, default in ROOT_DEFAULTS.items():
        value = environ.get(name)
        path = Path(value) if value else default
        if not path.is_dir():
            if value:
                raise InputError(f"${name} names no folder", path)
            raise InputError(f"${name} is not set and its default {default} is not a folder")
        roots[name] = path
    if not (roots["PDK_ROOT"] / KIT).is_dir():
        raise InputError(f"no {KIT} kit under $PDK_ROOT", roots["PDK_ROOT"])
    return Kit(roots["PDK_ROOT"], roots["FLOW_HOME"])
