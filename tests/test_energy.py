import pytest

from irlpi.char.delay import arc_tables, edge_sweeps, internal_energy

VDD = 0.7


def test_internal_energy_by_hand():
    # 3 fC from the supply, 2 fC of it into the load, 1 pA of leakage for 100 ps
    figures = {"supply": -3e-15, "loaded": 2e-15}
    rising = internal_energy(figures, VDD, 100e-12, True, 1e-12 * VDD)
    falling = internal_energy(figures, VDD, 100e-12, False, 1e-12 * VDD)
    assert rising == pytest.approx(0.7e-15 - 0.7e-22, rel=1e-6, abs=0)
    assert falling == pytest.approx(2.1e-15 - 0.7e-22, rel=1e-6, abs=0)


def test_load_energy_is_the_capacitor_cv2(corner, cells, subcircuits, prepared, engine):
    """Two loads 40.32 fF apart: the supply gives 40.32 fF x VDD^2 more, and the internal energy stays."""
    cell = cells["DFFHQNx1_ASAP7_75t_R"]
    arc = cell.arcs[0]
    loads = (5.76, 46.08)
    sweep, = edge_sweeps(corner, cell, subcircuits[cell.name].ports, prepared[cell.name], arc, (20.0,), loads)
    engine.run([sweep])
    rising = {point.value[3]: sweep.results[index] for index, point in enumerate(sweep.points)
              if point.value[0] == "rise"}

    supplied = {load: -rising[load]["supply"] * VDD for load in loads}
    expected = (loads[1] - loads[0]) * 1e-15 * VDD ** 2
    assert supplied[46.08] - supplied[5.76] == pytest.approx(expected, rel=0.03, abs=0)

    tables = arc_tables([sweep], arc, (20.0,), loads, corner.header, lambda levels, storage: 200e-12)
    small, large = tables.rise_power[0]
    assert 0.2 < small < 5.0
    assert large == pytest.approx(small, rel=0.15, abs=0)
    # half the load's CV2 left in would add 9.9 fJ to the large load's figure
    assert abs(large - small) < 0.1 * expected / 1e-15
