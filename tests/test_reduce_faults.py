from pathlib import Path

import pytest

import irlpi
from irlpi.char.cells import load_cells, select
from irlpi.char.delay import related_edge
from irlpi.check.constraints import read_bound
from irlpi.check.pi_ceff import check_pi_ceff
from irlpi.kit.liberty_header import read_header
from irlpi.reduce.ceff import effective_capacitance
from irlpi.reduce.driver import Driver
from irlpi.reduce.moments import Pi, admittance_moments, pi_model
from irlpi.reduce.net import EDGES, FIGURES, irlpi_figures, open_net, reduce_edge, transistor_figures
from irlpi.reduce.network import coupled_network, receiver_capacitance
from irlpi.reduce.opensta import clock_transition
from irlpi.reduce.source import CeffSource
from irlpi.study import read_study

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib"
# ICGx3 driving 500 um of M7 into 16 receiver inputs, bus run bus-tt-20261221T194021Z
CASE = ROOT / "tests/cases/reduce/ICGx3_ASAP7_75t_R_M7_500um_load16.json"
JOBS = 2
FAR = ("far_delay_ps", "far_transition_ps")
# qualification margins: C far against C near, R C far against the table transition at Ceff, Ceff against
# the total
SPREAD = 2.0
SHIELDING = 2.0
SHARE = 0.5


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    # the holding run is cached here, so it runs once for the module
    return tmp_path_factory.mktemp("reduce")


def test_code_under_test_is_this_checkout():
    assert Path(irlpi.__file__).resolve().is_relative_to(ROOT), irlpi.__file__


def test_bounded_figures_within_the_bound(kit, work):
    bound = read_bound(section="pi_ceff")
    rows, reductions, _ = check_pi_ceff(kit, "tt", LIB, [CASE], work, JOBS, bound, read_study(ROOT / "study.toml"),
                                        "tests/test_reduce_faults.py")
    gated = [row for row in rows if row.gate]
    assert sorted((row.edge, row.figure) for row in gated) == sorted((edge, figure) for edge in EDGES
                                                                      for figure in FIGURES)

    misses = [f"{row.edge} {row.figure} {row.value:.2f} ps against ngspice {row.transistor:.2f} ps, "
              f"error {row.error:+.2f} ps beyond {row.limit:.2f} ps" for row in gated if not row.passed]
    context = []
    for edge, result in reductions[0]["edges"].items():
        pi, ceff = result["pi"]["coupled"], result["ceff"]["coupled"]
        context.append(f"{edge} pi {pi['near_ff']:.2f} fF, {pi['resistance_ohm']:.0f} ohm, {pi['far_ff']:.2f} fF, "
                       f"Ceff {ceff['ceff_ff']:.2f} fF")
    assert not misses, "pi-ceff bound missed on the ICGx3 500 um net: " + "; ".join(misses + context)


class Edge:
    """What reduce_edge reads for one edge of the coupled network, built with its own steps."""

    def __init__(self, net, direction):
        cell, arc = net.cell, net.arc
        self.conventions = net.conventions
        self.slew = clock_transition(net.kit_header, read_header(net.library.path), related_edge(arc, direction))
        receiver_pin = select(load_cells(), [net.record["receiver"]])[0].inputs[0]
        receiver = receiver_capacitance(net.library_folder, net.record["receiver"], receiver_pin, direction)
        self.edge = self.conventions.edge(direction)
        self.tables = [net.library.timing_table(cell.name, arc.pin, arc.related, arc.timing_type, name)
                       for name in (f"cell_{direction}", f"{direction}_transition")]
        self.current = net.library.output_current(cell.name, arc.pin, arc.related, arc.timing_type, direction)
        self.network = coupled_network(net.record, net.holding_ohm, receiver)
        self.driver = Driver.from_table(self.current, self.slew, self.conventions)

    def ceff(self, pi):
        return effective_capacitance(pi, *self.tables, self.slew, self.conventions, self.edge)

    def figures(self, pi, ceff_f):
        """irlpi's bounded figures with the far end driven through pi by the cell's current at ceff_f."""
        source = CeffSource.at(self.current, self.slew, ceff_f / self.conventions.capacitance_unit,
                               self.conventions)
        return irlpi_figures(self.driver, source, pi, self.network, self.edge, self.conventions)


def test_net_qualifies_for_both_reduction_faults(kit, work):
    # measured on this net: C near 38.5 fF, R 6006 ohm, C far 95.9 fF; Ceff 45.4 fF (rise) and 43.8 fF (fall)
    # of 134.4 fF. With the capacitances swapped the far delay moves by +92.7 ps (rise) and +77.4 ps (fall),
    # with Ceff at the total by -108.3 ps and -106.4 ps, against bounds of 19.4 ps and 17.9 ps
    net = open_net(kit, "tt", CASE, LIB, work, JOBS)
    bound = read_bound(section="pi_ceff")
    misses = []
    for direction in EDGES:
        parts = Edge(net, direction)
        network = parts.network
        pi = pi_model(admittance_moments(network.conductance, network.capacitance))
        ceff = parts.ceff(pi)
        clean = parts.figures(pi, ceff.capacitance_f)
        assert clean == pytest.approx(reduce_edge(net, direction)["figures"]["irlpi"], rel=1e-9, abs=0)

        # capacitances apart, and the resistance shields C far
        if not pi.far_f > SPREAD * pi.near_f:
            misses.append(f"{direction} C far {pi.far_f * 1e15:.2f} fF is not {SPREAD:g} times C near "
                          f"{pi.near_f * 1e15:.2f} fF")
        shielding = pi.resistance_ohm * pi.far_f
        if not shielding > SHIELDING * ceff.transition_s:
            misses.append(f"{direction} R C far {shielding * 1e12:.1f} ps is not {SHIELDING:g} times the table "
                          f"transition at Ceff, {ceff.transition_s * 1e12:.1f} ps")
        if not ceff.capacitance_f < SHARE * pi.total_f:
            misses.append(f"{direction} Ceff {ceff.capacitance_f * 1e15:.2f} fF is not below {SHARE:g} of the "
                          f"total {pi.total_f * 1e15:.2f} fF")

        # each fault's figures, the swapped pi also setting Ceff as pi_model's output would
        swapped = Pi(pi.far_f, pi.resistance_ohm, pi.near_f)
        faulted = {"swap_c_near_far": parts.figures(swapped, parts.ceff(swapped).capacitance_f),
                   "ceff_is_total": parts.figures(pi, pi.total_f)}
        truth = transistor_figures(net.record, direction)
        for name, figures in faulted.items():
            for figure in FAR:
                limit = bound.limit(truth[figure], "ps")
                move = figures[figure] - clean[figure]
                error = figures[figure] - truth[figure]
                if not (abs(move) > limit and abs(error) > limit):
                    misses.append(f"{name} moves {direction} {figure} by {move:+.2f} ps to an error of "
                                  f"{error:+.2f} ps, within the bound of {limit:.2f} ps")
    assert not misses, "net does not qualify for the reduction faults: " + "; ".join(misses)
