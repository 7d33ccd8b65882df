import math
from pathlib import Path

import pytest

from irlpi.bus.geometry import build_bus
from irlpi.bus.ladder import linear_far_end
from irlpi.bus.run import DOMAIN_MAX_STEP, DOMAIN_SEGMENTS, BusRun, grounded
from irlpi.liberty.reader import read_library

LIBRARY = Path(__file__).parents[1] / "lib" / "tt" / "ICGx1_ASAP7_75t_R.lib"


def test_grounded_wire_keeps_the_total_at_its_miller_factor(kit):
    bus = build_bus(kit, "M7", 500, 0.16, 0.072, 8)
    alone = grounded(bus, 2.0)
    assert (alone.wires, alone.victim, alone.coupling_ff_per_um) == (1, 0, 0.0)
    assert alone.ground_ff_per_um == pytest.approx(bus.ground_ff_per_um + 4 * bus.coupling_ff_per_um, rel=1e-6, abs=0)


@pytest.mark.spice
def test_far_end_slew_against_a_linear_ladder(kit, tmp_path):
    """A second simulation: ICGx1 on 500 um at Miller factor 2 against its table's output resistance."""
    bus = build_bus(kit, "M7", 500, 0.16, 0.072, 8)
    run = BusRun(kit, "tt", tmp_path, 2, "ICGx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", 1)
    sweep, _ = run.quiet(grounded(bus, 2.0), DOMAIN_SEGMENTS, ("rise",), max_step=DOMAIN_MAX_STEP)
    run.engine.run([sweep])
    measured = run.figures(sweep)["rise"]["far_slew"]

    # driver resistance from the written GCLK rise transition at its two largest loads
    table = read_library(LIBRARY).timing_table("ICGx1_ASAP7_75t_R", "GCLK", "CLK", "combinational",
                                               "rise_transition")
    loads = table.index_2[-2:]
    slope = (table.lookup(20.0, loads[1]) - table.lookup(20.0, loads[0])) / (loads[1] - loads[0])
    resistance = slope * 1e-12 / 1e-15 / math.log(9)
    linear = linear_far_end(bus, DOMAIN_SEGMENTS, resistance, 25e-12, run.load_input, miller=2.0)
    assert measured == pytest.approx(linear["slew_s"], rel=0.15, abs=0)
