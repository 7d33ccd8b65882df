import re

import pytest

from irlpi.char.delay import check_rails, edge_figures, edge_sweeps
from irlpi.errors import SimulationError

VDD = 0.7


class Header:
    voltage = VDD
    slew_derate = 1.0
    time_unit = 1e-12
    time_unit_text = "1ps"


def figures(vstart, vend, tupper=10e-12, tlower=30e-12):
    return {"vstart": vstart, "vend": vend, "tin": 0.0, "tout": 20e-12, "tlower": tlower, "tupper": tupper}


def test_rail_at_the_edge_just_inside_and_just_past():
    check_rails(figures(VDD - 0.000699, 0.0), "fall", VDD, "x")
    with pytest.raises(SimulationError, match="off its rail at the measured edge"):
        check_rails(figures(VDD - 0.000701, 0.0), "fall", VDD, "x")
    check_rails(figures(0.000699, VDD), "rise", VDD, "x")
    with pytest.raises(SimulationError, match="off its rail at the measured edge"):
        check_rails(figures(0.000701, VDD), "rise", VDD, "x")


def test_end_rail_just_inside_and_just_past():
    check_rails(figures(VDD, 0.01399), "fall", VDD, "x")
    with pytest.raises(SimulationError, match="end of the window"):
        check_rails(figures(VDD, 0.01401), "fall", VDD, "x")
    with pytest.raises(SimulationError, match="end of the window"):
        check_rails(figures(0.0, VDD - 0.01401), "rise", VDD, "x")


def test_edge_must_span_ten_steps():
    delay, transition = edge_figures(figures(VDD, 0.0), "fall", Header, 2.0e-12, "x")
    assert delay == pytest.approx(20.0, rel=1e-6, abs=0)
    assert transition == pytest.approx(20.0, rel=1e-6, abs=0)
    with pytest.raises(SimulationError, match="too short"):
        edge_figures(figures(VDD, 0.0), "fall", Header, 2.01e-12, "x")


def test_rising_edge_takes_lower_then_upper():
    rising = figures(0.0, VDD, tupper=30e-12, tlower=10e-12)
    assert edge_figures(rising, "rise", Header, 1e-12, "x")[1] == pytest.approx(20.0, rel=1e-6, abs=0)
    falling = figures(VDD, 0.0, tupper=30e-12, tlower=10e-12)
    with pytest.raises(SimulationError, match="out of order"):
        edge_figures(falling, "fall", Header, 1e-12, "x")


def test_derate_divides_the_measured_transition():
    class Derated(Header):
        slew_derate = 0.5
    assert edge_figures(figures(VDD, 0.0), "fall", Derated, 1e-12, "x")[1] == pytest.approx(40.0, rel=1e-6, abs=0)


def late_state_edge(text, corner):
    """Replace the .ic by a clock pulse that stores the old state shortly before the measured edge."""
    vdd = corner.vdd
    text = re.sub(r"^\.ic .*$", "", text, flags=re.M)
    text = re.sub(r"^vCLK .*$",
                  f"vCLK CLK 0 pwl(0 0 1p 0 4p {vdd} 8p {vdd} 11p 0 20p 0 '20p+ramp_CLK' {vdd})",
                  text, flags=re.M)
    return re.sub(r"^vD .*$", f"vD D 0 pwl(0 0 9p 0 10p {vdd})", text, flags=re.M)


def test_state_edge_moved_late_fails_the_rail_check(corner, cells, subcircuits, prepared, engine):
    cell = cells["DFFHQNx1_ASAP7_75t_R"]
    arc = cell.arcs[0]
    sweep, = edge_sweeps(corner, cell, subcircuits[cell.name].ports, prepared[cell.name], arc, (20.0,), (1.44,))
    fall = [point for point in sweep.points if point.value[0] == "fall"]
    sweep.points = fall
    engine.run([sweep])
    settled = sweep.results[0]
    edge_figures(settled, "fall", corner.header, fall[0].extra["step"], "settled")

    sweep.circuit = late_state_edge(sweep.circuit, corner)
    sweep.results = {}
    engine.run([sweep])
    with pytest.raises(SimulationError, match="off its rail at the measured edge"):
        edge_figures(sweep.results[0], "fall", corner.header, fall[0].extra["step"], "late")


def test_only_a_clock_gate_arc_follows_a_prior_edge(cells):
    from irlpi.char.delay import follows_prior_edge
    picked = {(name, arc.related): follows_prior_edge(cells[name], arc)
              for name in ("ICGx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "DHLx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R")
              for arc in cells[name].arcs}
    assert picked == {("ICGx1_ASAP7_75t_R", "CLK"): True, ("DFFHQNx1_ASAP7_75t_R", "CLK"): False,
                      ("DHLx2_ASAP7_75t_R", "CLK"): False, ("DHLx2_ASAP7_75t_R", "D"): False,
                      ("INVx1_ASAP7_75t_R", "A"): False}
