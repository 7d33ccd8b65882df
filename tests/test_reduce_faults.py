from pathlib import Path

import pytest

import irlpi
from irlpi.check.constraints import read_bound
from irlpi.check.pi_ceff import check_pi_ceff
from irlpi.reduce.ceff import effective_capacitance
from irlpi.reduce.moments import Pi
from irlpi.reduce.net import EDGES, FIGURES, edge_models, irlpi_figures, open_net, reduce_edge, transistor_figures
from irlpi.reduce.source import CeffSource
from irlpi.study import read_study

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib"
# ICGx3 driving 500 um of M7 into 16 receiver inputs, bus run bus-tt-20261221T194021Z
CASE = ROOT / "tests/cases/reduce/ICGx3_ASAP7_75t_R_M7_500um_load16.json"
JOBS = 2
# the figure each fault must move past the bound; the far transition moves too, by -111.0 ps (swapped,
# rising) to -52.8 ps (Ceff at the total, falling) against bounds of 61.4 and 57.7 ps
MOVED = "far_delay_ps"
# qualification margins: C far against C near, R C far against the table transition at Ceff, Ceff against
# the total
SPREAD = 2.0
# far delay moves in ps with half the right Ceff, rising and falling
MOVES = {"rise": 5.40, "fall": 4.72}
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


def far_figures(models, pi, ceff_f):
    """irlpi's bounded figures with the far end driven through pi by the cell's current at ceff_f."""
    source = CeffSource.at(models.current, models.slew, ceff_f / models.conventions.capacitance_unit, models.conventions)
    return irlpi_figures(models.driver, source, pi, models.network, models.edge)


def ceff_of(models, pi):
    return effective_capacitance(pi, *models.tables, models.slew, models.conventions, models.edge)


def test_net_qualifies_for_both_reduction_faults(kit, work):
    # measured on this net: C near 38.5 fF, R 6006 ohm, C far 95.9 fF; Ceff 45.4 fF (rise) and 43.8 fF (fall)
    # of 134.4 fF. With the capacitances swapped the far delay moves by +92.4 ps (rise) and +77.1 ps (fall),
    # with Ceff at the total by -59.5 ps and -41.9 ps, against bounds of 19.4 ps and 17.9 ps
    net = open_net(kit, "tt", CASE, LIB, work, JOBS)
    bound = read_bound(section="pi_ceff")
    misses = []
    for direction in EDGES:
        models = edge_models(net, direction)
        pi, ceff = models.pi, models.ceffs["coupled"]
        clean = far_figures(models, pi, ceff.capacitance_f)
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
        faulted = {"swap_c_near_far": far_figures(models, swapped, ceff_of(models, swapped).capacitance_f),
                   "ceff_is_total": far_figures(models, pi, pi.total_f)}
        truth = transistor_figures(net.record, direction)
        for name, figures in faulted.items():
            limit = bound.limit(truth[MOVED], "ps")
            move = figures[MOVED] - clean[MOVED]
            error = figures[MOVED] - truth[MOVED]
            if not (abs(move) > limit and abs(error) > limit):
                misses.append(f"{name} moves {direction} {MOVED} by {move:+.2f} ps to an error of {error:+.2f} ps, "
                              f"within the bound of {limit:.2f} ps")
    assert not misses, "net does not qualify for the reduction faults: " + "; ".join(misses)


def test_a_ceff_too_small_stays_inside_the_bound(kit, work):
    # a listed miss (signoff/pending, reduce:ceff_low_side): once the input has settled the cell's current
    # depends on its output voltage alone, so a Ceff that errs low hardly moves the far end, and the check
    # cannot see it. Half the right Ceff moves the far delay of this net by +5.4 ps (rise) and +4.7 ps (fall)
    # against bounds of 19.4 ps and 17.9 ps
    net = open_net(kit, "tt", CASE, LIB, work, JOBS)
    bound = read_bound(section="pi_ceff")
    moves = {}
    for direction in EDGES:
        models = edge_models(net, direction)
        ceff = models.ceffs["coupled"].capacitance_f
        clean = far_figures(models, models.pi, ceff)
        halved = far_figures(models, models.pi, ceff / 2)
        limit = bound.limit(transistor_figures(net.record, direction)["far_delay_ps"], "ps")
        moves[direction] = (halved["far_delay_ps"] - clean["far_delay_ps"], limit)
    assert all(abs(move) < limit for move, limit in moves.values()), moves
    assert moves["rise"][0] == pytest.approx(MOVES["rise"], rel=0.05, abs=0)
    assert moves["fall"][0] == pytest.approx(MOVES["fall"], rel=0.05, abs=0)
