import os
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from irlpi.bus.deck import Part
from irlpi.bus.geometry import build_bus
from irlpi.char.cells import load_cells
from irlpi.char.circuit import Corner
from irlpi.kit.liberty_header import read_header
from irlpi.kit.netlist import prepare_cell, read_subcircuits
from irlpi.kit.paths import kit_from_environment
from irlpi.errors import SimulationError
from irlpi.spice.runner import Engine, Point


@pytest.fixture(scope="session")
def kit():
    # the kit must be there; a test that cannot reach it fails
    return kit_from_environment(environ={"PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"),
                                         "FLOW_HOME": os.environ.get("FLOW_HOME", "/opt/orfs/flow")})


@pytest.fixture(scope="session")
def corner(kit):
    return Corner("tt", kit.models("tt"), read_header(kit.liberty("tt")))


@pytest.fixture(scope="session")
def cells():
    return load_cells()


@pytest.fixture(scope="session")
def subcircuits(kit):
    return read_subcircuits(kit.cell_netlist)


@pytest.fixture(scope="session")
def prepared(kit, subcircuits, tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    paths = {}
    for name in ("DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"):
        path = folder / f"{name}.sp"
        path.write_text(prepare_cell(subcircuits, name, kit.cell_netlist))
        paths[name] = path
    return paths


@pytest.fixture
def engine(kit, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    return Engine(tmp_path / "work", kit.osdi, jobs=2, progress=False)


class Trials:
    """A planner stand-in whose trial blocks carry their maximum step."""
    clock = "CLK"
    output = "QN"
    max_step = 1e-12

    def circuit(self, search):
        return "deck"

    def trial(self, search, value, max_step=None):
        return Point((search.kind, value), f"step {max_step or self.max_step}", ())

    def outcome(self, point, figures, label):
        return point.value[-1] >= 0, figures["delay"]


class Solver:
    """Runs every point but those whose block matches a failing step, which stop the run."""

    def __init__(self, failing_steps):
        self.failing_steps = failing_steps
        self.progress = False
        self.blocks = []

    def run(self, sweeps):
        failed = False
        for sweep in sweeps:
            for index, point in enumerate(sweep.points):
                self.blocks.append(point.block)
                if any(point.block == f"step {step}" for step in self.failing_steps) and index == 0:
                    failed = True
                    continue
                sweep.results[index] = {"stored": True, "delay": 50e-12}
        if failed:
            raise SimulationError("Timestep too small")


def finish(search, trial):
    """Run one search to its end with a trial function (value -> stored, figure)."""
    while not search.done:
        search.record([(value, *trial(value)) for value in search.next_values()])
    return search.result


# the default bus and a sweep run of the DFFHQNx1 victim with stand-in netlist paths, for the sweep tests

SWEEP_VICTIM = "DFFHQNx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def bus(kit):
    return build_bus(kit)


@pytest.fixture
def run(corner, cells, subcircuits):
    def part(name):
        return Part(cells[name], subcircuits[name].ports, Path(f"/netlists/{name}.sp"))

    return SimpleNamespace(corner=corner, victim=part(SWEEP_VICTIM), aggressor=part("INVx1_ASAP7_75t_R"),
                           receiver=part("INVx2_ASAP7_75t_R"), receiver_loads=1.0, load_input=0.6e-15)
