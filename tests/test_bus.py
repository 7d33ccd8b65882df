import re

import pytest

from irlpi.bus.geometry import build_bus
from irlpi.bus.run import BusRun, aggressor_default, settle
from irlpi.errors import SimulationError


@pytest.fixture(scope="module")
def bus_run(kit, tmp_path_factory):
    work = tmp_path_factory.mktemp("bus")
    return BusRun(kit, "tt", work, 2, "DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", 1.0)


def test_default_wire_settles_at_twenty_segments_or_fewer(kit, bus_run):
    bus = build_bus(kit)
    segments, quiet, history = settle(bus_run, bus)
    assert segments <= 20
    assert history[-1][2] < 0.1e-12
    assert all(figures["crossings"] == 1 for figures in quiet.values())
    assert 100e-12 < quiet["rise"]["delay"] < 2e-9


def test_state_edge_moved_late_fails_the_rail_check(kit, bus_run):
    """The .ic sets the other state and a clock pulse just before the edge sets the right one."""
    bus = build_bus(kit)
    sweep, _ = bus_run.quiet(bus, 10, edges=("rise",))
    sweep.points[0].block = sweep.points[0].block.replace("alterparam storage=1", "alterparam storage=0")
    sweep.circuit = re.sub(r"^vCLK .*$", "vCLK CLK 0 pwl(0 0 1p 0 4p 0.7 8p 0.7 11p 0 20p 0 '20p+ramp_CLK' 0.7)",
                           sweep.circuit, flags=re.M)
    sweep.circuit = re.sub(r"^vD .*$", "vD D 0 pwl(0 0.7 12p 0.7 14p 0)", sweep.circuit, flags=re.M)
    bus_run.engine.run([sweep])
    with pytest.raises(SimulationError, match="off its rail before the earliest edge"):
        bus_run.figures(sweep)


def test_aggressor_driver_follows_the_victim_drive(cells):
    assert aggressor_default(cells, cells["DFFHQNx1_ASAP7_75t_R"],
                             ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]) == "INVx1_ASAP7_75t_R"
    assert aggressor_default(cells, cells["ICGx1_ASAP7_75t_R"],
                             ["INVx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]) == "INVx1_ASAP7_75t_R"
    # DFFHQNx3 lies as near INVx1 as INVx2, and the stronger one is taken in either order
    for candidates in (["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"], ["INVx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]):
        assert aggressor_default(cells, cells["DFFHQNx3_ASAP7_75t_R"], candidates) == "INVx2_ASAP7_75t_R"
