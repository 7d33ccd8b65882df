import pytest

from irlpi.char.cells import Start
from irlpi.char.constraint import CONFIRM, Planner, confirm_start
from irlpi.char.sequence import SETUP_SLEW
from irlpi.char.snapshot import AGREEMENT, DWELL, clocked_sequence, needs_clocked_start, read_state
from irlpi.errors import InputError, IrlpiError, SimulationError
from irlpi.spice.runner import Point, Sweep

VDD = 0.7


def clocked_run(figures, initial=None):
    sweep = Sweep("clocked start", "", [Point("x", "", (), {"initial": initial or {"CLK": 0, "D": 1}})])
    sweep.results[0] = figures
    return sweep


def flop_state(**changes):
    # DFFHQNx1 storing 1 with D back at 0: QN goes from 0.7 (slave at 0) to 0
    figures = {"vstart": VDD, "vend": 0.0, "v(xdut.n_m11_g)": VDD, "v(xdut.n_m18_d)": 0.81, "v(qn)": 0.0,
               "v(clk)": 0.0, "v(d)": 0.0}
    figures.update(changes)
    return figures


def test_state_keeps_the_cell_nodes_and_its_output(cells):
    state = read_state(clocked_run(flop_state()), cells["DFFHQNx1_ASAP7_75t_R"], Start.of({"CLK": 0, "D": 0}, 1),
                       VDD)
    assert state == {"xdut.n_m11_g": VDD, "xdut.n_m18_d": 0.81, "qn": 0.0}


# limits: 0.7 mV off the rail before the first edge, 14 mV at the end and on the storage node
@pytest.mark.parametrize("name, inside, past, error, message", [
    ("vstart", VDD - 0.00069, VDD - 0.00071, SimulationError, "off its rail before the first edge"),
    ("vend", 0.0139, 0.0141, SimulationError, "did not store 1"),
    ("v(xdut.n_m11_g)", VDD - 0.0139, VDD - 0.0141, InputError, "not the node that holds"),
    ("v(xdut.n_m11_g)", VDD + 0.0139, VDD + 0.0141, InputError, "not the node that holds"),
])
def test_clocked_run_just_past_each_limit_fails(cells, name, inside, past, error, message):
    cell = cells["DFFHQNx1_ASAP7_75t_R"]
    start = Start.of({"CLK": 0, "D": 0}, 1)
    read_state(clocked_run(flop_state(**{name: inside})), cell, start, VDD)
    with pytest.raises(error, match=message):
        read_state(clocked_run(flop_state(**{name: past})), cell, start, VDD)


def test_clocked_run_without_the_storage_node_fails(cells):
    figures = flop_state()
    del figures["v(xdut.n_m11_g)"]
    with pytest.raises(InputError, match="storage = N_M11_g names no node"):
        read_state(clocked_run(figures), cells["DFFHQNx1_ASAP7_75t_R"], Start.of({"CLK": 0, "D": 0}, 1), VDD)
    with pytest.raises(SimulationError, match="no result"):
        read_state(Sweep("clocked start", "", [Point("x", "", ())]), cells["DFFHQNx1_ASAP7_75t_R"],
                   Start.of({"CLK": 0, "D": 0}, 1), VDD)


def edges(sequence):
    return {pin: [(before, after) for _, before, after, _ in found] for pin, found in sequence.edges.items()}


def test_flop_is_clocked_through_its_storing_edge_and_data_set_after(corner, cells):
    sequence = clocked_sequence(corner, cells["DFFHQNx1_ASAP7_75t_R"], Start.of({"CLK": 0, "D": 0}, 1))
    assert sequence.initial == {"D": 1, "CLK": 0} and sequence.storage == 0
    assert edges(sequence) == {"D": [(1, 0)], "CLK": [(0, 1), (1, 0)]}
    # the data moves only once the clock is low again
    assert sequence.edges["D"][0][0] > sequence.edges["CLK"][1][0]
    assert sequence.time == pytest.approx(sequence.edges["D"][0][0] + sequence.edges["D"][0][3] + DWELL, rel=1e-6, abs=0)


def test_transparent_start_is_reached_by_opening_the_latch(corner, cells):
    latch = clocked_sequence(corner, cells["DHLx2_ASAP7_75t_R"], Start.of({"CLK": 1, "D": 0}, 0))
    assert latch.initial == {"D": 0, "CLK": 0} and latch.storage == 1
    assert edges(latch) == {"D": [], "CLK": [(0, 1)]}
    gate = clocked_sequence(corner, cells["ICGx1_ASAP7_75t_R"], Start.of({"CLK": 0, "ENA": 1, "SE": 0}, 1))
    assert edges(gate)["CLK"] == [(1, 0)] and gate.storage == 0
    # an opaque start closes the latch again
    closed = clocked_sequence(corner, cells["DHLx2_ASAP7_75t_R"], Start.of({"CLK": 0, "D": 1}, 0))
    assert edges(closed) == {"D": [(0, 1)], "CLK": [(0, 1), (1, 0)]}
    with pytest.raises(InputError, match="against its own data"):
        clocked_sequence(corner, cells["DHLx2_ASAP7_75t_R"], Start.of({"CLK": 1, "D": 1}, 0))


def test_setting_edges_take_the_setup_slew(corner, cells):
    sequence = clocked_sequence(corner, cells["DFFHQNx1_ASAP7_75t_R"], Start.of({"CLK": 0, "D": 1}, 1))
    start, _, _, length = sequence.edges["CLK"][0]
    assert length == pytest.approx(SETUP_SLEW * 1.25, rel=1e-6, abs=0)
    assert sequence.edges["CLK"][1][0] == pytest.approx(start + length + DWELL, rel=1e-6, abs=0)


def rows(delay, transition=0.0):
    return [("arc", "rise", 0, 80.0, 60.0, 80.0 + delay, 60.0 + transition)]


def test_delay_tables_start_clocked_just_past_the_agreement():
    just = AGREEMENT - 0.01
    past = AGREEMENT + 0.01
    assert not needs_clocked_start(rows(just)) and not needs_clocked_start(rows(-just))
    assert needs_clocked_start(rows(past)) and needs_clocked_start(rows(-past))
    assert needs_clocked_start(rows(0.0, past)) and not needs_clocked_start(rows(0.0, -just))
    # the larger of two rows decides, in either order
    assert needs_clocked_start(rows(0.0) + rows(past)) and needs_clocked_start(rows(past) + rows(0.0))


class Runs:
    """An engine stand-in that gives every point the delays of a table by its first value."""

    progress = False

    def __init__(self, delays):
        self.delays = delays

    def run(self, sweeps):
        for sweep in sweeps:
            for index, point in enumerate(sweep.points):
                sweep.results[index] = {"tref": 0.0, "tlast": self.delays[point.value[0]],
                                        "vstart": point.extra["before"] * VDD, "vend": point.extra["after"] * VDD,
                                        "vmax": VDD, "vmin": 0.0}


def finished_searches(planner, slews):
    searches = planner.constraint_searches([slews])
    for search in searches:
        search.passing, search.failing = (10e-12, -0.01), (9.95e-12, 0.01)
    return searches


@pytest.mark.parametrize("gap, passes", [(CONFIRM * 0.99, True), (CONFIRM * 1.01, False),
                                         (-CONFIRM * 0.99, True), (-CONFIRM * 1.01, False)])
def test_stored_state_against_the_clocked_trial_just_past_the_limit(corner, cells, subcircuits, gap, passes):
    cell = cells["DFFHQNx1_ASAP7_75t_R"]
    planner = Planner(corner, cell, subcircuits[cell.name].ports, "/flop.sp", clocked=False)
    searches = finished_searches(planner, (320e-12, 80e-12))
    engine = Runs({"hold": 80e-12, "after the clock": 80e-12 + gap})
    if passes:
        search, quick, full = confirm_start(engine, planner, searches)
        assert (search.kind, search.direction) == ("hold", "fall") and full - quick == pytest.approx(gap, rel=1e-6, abs=0)
    else:
        with pytest.raises(SimulationError, match="more than 0.1 ps apart"):
            confirm_start(engine, planner, searches)


def test_confirmation_needs_a_switching_trial_at_its_slews(corner, cells, subcircuits):
    latch = cells["DHLx2_ASAP7_75t_R"]
    planner = Planner(corner, latch, subcircuits[latch.name].ports, "/latch.sp", clocked=False)
    # the latch's hold trials are still ones, so its setup is held to the clocked trial
    engine = Runs({"setup": 50e-12, "after the clock": 50e-12})
    search, _, _ = confirm_start(engine, planner, finished_searches(planner, (320e-12, 80e-12)))
    assert search.kind == "setup"
    with pytest.raises(IrlpiError, match="no switching trial"):
        confirm_start(engine, planner, finished_searches(planner, (40e-12, 80e-12)))
