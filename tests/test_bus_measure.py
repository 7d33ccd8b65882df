from dataclasses import dataclass

import pytest

from irlpi.bus.deck import Switching, quiet_point, victim_figures, victim_point
from irlpi.errors import SimulationError
from irlpi.spice.runner import Sweep


@dataclass
class FakeBus:
    victim: int = 4
    resistance_ohm_per_um: float = 12.5
    length_um: float = 10.0
    ground_ff_per_um: float = 0.05
    coupling_ff_per_um: float = 0.1


def synthetic(receiver, far="0 0 60p 0 90p 0.7"):
    """Sources in place of the bus, so that the measurement alone is run."""
    return ("* synthetic victim waveforms\n"
            ".param storage=0 receiver_load=1f from_CLK=0 to_CLK=1 start_CLK=20p ramp_CLK=25p "
            "level_D=0 from_AGG=1 to_AGG=1 start_AGG=20p ramp_AGG=25p\n"
            "vclk CLK 0 pwl(0 0 'start_CLK' 0 'start_CLK+ramp_CLK' 0.7)\n"
            "vnear n4 0 pwl(0 0 50p 0 80p 0.7)\n"
            f"vfar f4 0 pwl({far})\n"
            f"vrcv r4 0 pwl({receiver})\n")


def run(engine, corner, cells, receiver, direction="rise", far="0 0 60p 0 90p 0.7"):
    point = quiet_point(corner, FakeBus(), cells["DFFHQNx1_ASAP7_75t_R"], direction, 1e-15)
    sweep = Sweep("synthetic", synthetic(receiver, far), [point])
    engine.run([sweep])
    return victim_figures(sweep.results[0], point, corner.vdd)


def test_three_crossings_give_the_last_and_a_glitch(engine, corner, cells):
    # falls through 0.35 V at 100 ps, is pulled back to 0.55 V, and falls for good at 250 ps
    receiver = "0 0.7 90p 0.7 110p 0 140p 0 160p 0.55 200p 0.55 240p 0.35 260p 0"
    figures = run(engine, corner, cells, receiver)
    assert figures["crossings"] == 3
    assert figures["delay"] == pytest.approx(240e-12 - 32.5e-12, abs=0.05e-12)
    assert figures["glitch_peak"] == pytest.approx(0.55, abs=1e-3)
    assert figures["far_delay"] == pytest.approx(75e-12 - 32.5e-12, abs=0.05e-12)
    assert figures["far_slew"] == pytest.approx(24e-12, abs=0.05e-12)


def test_one_crossing_has_no_glitch(engine, corner, cells):
    figures = run(engine, corner, cells, "0 0.7 90p 0.7 110p 0")
    assert figures["crossings"] == 1 and figures["glitch_peak"] is None
    assert figures["delay"] == pytest.approx(100e-12 - 32.5e-12, abs=0.05e-12)


def test_far_end_off_its_rail_at_the_edge_fails(engine, corner, cells):
    with pytest.raises(SimulationError, match="far end is .* off its rail before the earliest edge"):
        run(engine, corner, cells, "0 0.7 90p 0.7 110p 0", far="0 0.001 60p 0.001 90p 0.7")


def test_driver_pin_figures_by_hand(engine, corner, cells):
    # the driver pin ramps from 50 to 80 ps: 50 percent at 65 ps, 10 to 90 percent in 24 ps
    figures = run(engine, corner, cells, "0 0.7 90p 0.7 110p 0")
    assert figures["near_delay"] == pytest.approx(65e-12 - 32.5e-12, abs=0.05e-12)
    assert figures["near_slew"] == pytest.approx(24e-12, abs=0.05e-12)


def test_slew_ignores_noise_after_the_edge(engine, corner, cells):
    # a late bump back through 90 percent is noise after the edge, not part of the slew
    figures = run(engine, corner, cells, "0 0.7 90p 0.7 110p 0",
                  far="0 0 60p 0 90p 0.7 150p 0.7 160p 0.55 170p 0.7")
    assert figures["far_slew"] == pytest.approx(24e-12, abs=0.05e-12)
    assert figures["far_delay"] == pytest.approx(75e-12 - 32.5e-12, abs=0.05e-12)


def test_disturbance_is_read_at_the_clock_edge(engine, corner, cells):
    # a point whose aggressors switch 60 ps before the clock: still at the earliest edge, 0.2 V off at
    # the clock edge
    point = victim_point(corner, FakeBus(), cells["DFFHQNx1_ASAP7_75t_R"], "rise", 1e-15, lead=100e-12,
                         switching=Switching(cells["INVx1_ASAP7_75t_R"], "rise", -60e-12))
    values = dict(line.split()[1].split("=") for line in point.block.splitlines() if line.startswith("alterparam"))
    clock = float(values["start_CLK"].rstrip("p"))
    earliest = float(values["start_AGG"].rstrip("p"))
    assert earliest < clock
    far = f"0 0 {earliest + 1:g}p 0 {clock - 5:g}p 0.2 {clock + 100:g}p 0.2 {clock + 130:g}p 0.7"
    near = f"0 0 {clock + 30:g}p 0 {clock + 60:g}p 0.7"
    receiver = f"0 0.7 {clock + 140:g}p 0.7 {clock + 160:g}p 0"
    circuit = ("* synthetic victim waveforms\n"
               f".param storage=0 receiver_load=1f level_D=0 {' '.join(f'{k}={v}' for k, v in values.items())}\n"
               "vclk CLK 0 pwl(0 0 'start_CLK' 0 'start_CLK+ramp_CLK' 0.7)\n"
               f"vnear n4 0 pwl({near})\nvfar f4 0 pwl({far})\nvrcv r4 0 pwl({receiver})\n")
    sweep = Sweep("synthetic", circuit, [point])
    engine.run([sweep])
    figures = victim_figures(sweep.results[0], point, corner.vdd)
    assert figures["disturbance"] == pytest.approx(0.2, abs=1e-6)
