from pathlib import Path

import pytest

from irlpi.char.delay import edge_results, edge_sweeps, energy_unit, internal_energy, related_edge
from irlpi.kit.netlist import write_prepared
from irlpi.liberty.reader import read_library

ROOT = Path(__file__).parents[1]
INVERTER = "INVx2_ASAP7_75t_R"


def direct_energy(corner, cell, netlist, ports, engine, slew, load, direction):
    """The arc energy of one edge at one point, from the characterisation's own edge deck."""
    (arc,) = cell.arcs
    library = read_library(ROOT / "lib" / "tt" / f"{cell.name}.lib")
    sweeps = edge_sweeps(corner, cell, ports, netlist, arc, (slew,), (load,))
    engine.run(sweeps)
    header = corner.header
    for point, figures, _, _ in edge_results(sweeps, header):
        if point.value[0] != direction:
            continue
        before = "A" if related_edge(arc, direction) == "fall" else "!A"
        static = library.leakage(cell.name, before) * header.leakage_power_unit
        energy = internal_energy(figures, header.voltage, point.extra["duration"], direction == "rise", static)
        return energy / energy_unit(header)
    raise AssertionError(f"no {direction} point")


@pytest.mark.spice
def test_falling_energy_near_its_sign_change_misses_between_loads(kit, corner, cells, subcircuits, engine, tmp_path):
    """A listed miss (signoff/pending energy:INVx*_ASAP7_75t_R/A/Y/fall_power): where the falling output's
    energy is a few hundredths of a fJ, bilinear lookup between two loads of the half-doubled index
    misses the direct run by more than 5 percent, though by only a few thousandths of a fJ."""
    cell = cells[INVERTER]
    netlist = write_prepared(tmp_path / "cell.sp", subcircuits, INVERTER, kit.cell_netlist)
    slew, load = 538.2, 38.75
    table = read_library(ROOT / "lib" / "tt" / f"{INVERTER}.lib").output_power(INVERTER, "Y", "A")[1]
    assert slew in table.index_1 and load not in table.index_2
    direct = direct_energy(corner, cell, netlist, subcircuits[INVERTER].ports, engine, slew, load, "fall")
    error = table.lookup(slew, load) - direct
    assert 0.015 < direct < 0.03
    assert 0.05 * direct < error < 0.003
