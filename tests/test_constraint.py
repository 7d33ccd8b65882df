import re
from pathlib import Path

import pytest

from irlpi.char.constraint import STEPS, BracketError, Planner, Search, bisect, judge
from irlpi.kit.netlist import prepare_cell
from irlpi.spice.runner import Sweep
from conftest import Solver, Trials



def passes_above(boundary, delay=50e-12):
    return lambda value: (True, delay) if value >= boundary else (False, None)


def test_bisection_ends_on_the_passing_side_within_its_resolution():
    search = Search("setup", "D", "rise", 5e-12, 5e-12, 0, {}, -100e-12, 100e-12)
    result = bisect(search, passes_above(12.3e-12))
    assert 12.3e-12 <= result <= 12.3e-12 + 200e-12 / 2 ** STEPS
    assert search.steps == STEPS and len(search.trials) == STEPS + 2


def test_bracket_whose_failing_end_passes_is_refused():
    search = Search("hold", "D", "fall", 5e-12, 5e-12, 0, {}, -100e-12, 100e-12)
    with pytest.raises(BracketError, match="does not contain the boundary"):
        bisect(search, passes_above(-150e-12))


def test_bracket_whose_relaxed_end_fails_is_refused():
    search = Search("hold", "D", "fall", 5e-12, 5e-12, 0, {}, -100e-12, 100e-12)
    with pytest.raises(BracketError, match="does not store the value"):
        bisect(search, passes_above(150e-12))


def test_pushout_just_inside_and_just_past_ten_percent():
    assert judge(True, 109.99e-12, 100e-12)
    assert not judge(True, 110.01e-12, 100e-12)
    assert not judge(False, 50e-12, 100e-12)
    assert not judge(True, None, 100e-12)


def test_slower_trial_is_judged_against_the_relaxed_delay():
    delays = {True: 50e-12}
    search = Search("setup", "D", "rise", 5e-12, 5e-12, 0, {}, -100e-12, 100e-12)

    def trial(value):
        # a delay that grows as the offset shrinks, 10 percent over at 20 ps
        if value < 0:
            return False, None
        return True, delays[True] * (1 + 0.1 * (100e-12 - value) / 80e-12)

    result = bisect(search, trial)
    assert result == pytest.approx(20e-12, abs=0.1e-12)


def table(library, pin, kind, constraint):
    """A constraint table of one pin, read back from a written library."""
    text = library.read_text()
    block = text.split(f"pin ({pin}) {{", 1)[1].split(f"timing_type : {kind} ;", 1)[1]
    group = re.search(rf"{constraint} \(\w+\) {{(.*?)}}", block, re.S).group(1)
    rows = re.findall(r'"([^"]+)"', group.split("values", 1)[1])
    return [[float(value) for value in row.split(",")] for row in rows]


def run_trials(engine, planner, searches, value):
    """Outcomes of the relaxed end and of trials 0.5 ps inside and outside value, for each search."""
    outcomes = {}
    for search in searches:
        points = [planner.trial(search, search.high), planner.trial(search, value + 0.5e-12),
                  planner.trial(search, value - 0.5e-12)]
        sweep = Sweep("trial", planner.circuits[search.pin], points)
        engine.run([sweep])
        relaxed, inside, outside = (planner.outcome(point, sweep.results[index], "trial")
                                    for index, point in enumerate(points))
        outcomes[search.state] = (judge(*inside, relaxed[1]), judge(*outside, relaxed[1]))
    return outcomes


LIBRARIES = Path(__file__).parent.parent / "lib" / "tt"
CASES = [
    ("DFFHQNx1_ASAP7_75t_R", "D", "setup_rising", "rise_constraint", 3, 3),
    ("DFFHQNx1_ASAP7_75t_R", "D", "setup_rising", "fall_constraint", 0, 6),
    ("DFFHQNx1_ASAP7_75t_R", "D", "hold_rising", "rise_constraint", 3, 0),
    ("DFFHQNx1_ASAP7_75t_R", "D", "hold_rising", "fall_constraint", 6, 3),
    ("DFFHQNx1_ASAP7_75t_R", "CLK", "min_pulse_width", "rise_constraint", 0, 3),
    ("DFFHQNx1_ASAP7_75t_R", "CLK", "min_pulse_width", "fall_constraint", 0, 6),
    ("DHLx2_ASAP7_75t_R", "D", "setup_falling", "rise_constraint", 3, 0),
    ("DHLx2_ASAP7_75t_R", "D", "hold_falling", "fall_constraint", 0, 3),
    ("DHLx2_ASAP7_75t_R", "CLK", "min_pulse_width", "rise_constraint", 0, 0),
    ("SDFHx1_ASAP7_75t_R", "SE", "setup_rising", "rise_constraint", 3, 3),
    ("SDFHx1_ASAP7_75t_R", "SI", "hold_rising", "fall_constraint", 0, 3),
    ("ICGx1_ASAP7_75t_R", "ENA", "setup_rising", "fall_constraint", 3, 3),
    ("ICGx1_ASAP7_75t_R", "ENA", "hold_rising", "rise_constraint", 3, 0),
    ("ICGx1_ASAP7_75t_R", "CLK", "min_pulse_width", "rise_constraint", 0, 3),
]


@pytest.mark.parametrize("name, pin, kind, constraint, row, column", CASES)
def test_library_value_is_just_long_enough(kit, corner, cells, subcircuits, engine, tmp_path,
                                           name, pin, kind, constraint, row, column):
    """A trial 0.5 ps inside the written value passes and one 0.5 ps outside fails."""
    slews = tuple(slew * 1e-12 for slew in corner.header.slew_index)
    cell = cells[name]
    netlist = tmp_path / f"{name}.sp"
    netlist.write_text(prepare_cell(subcircuits, name, kit.cell_netlist))
    planner = Planner(corner, cell, subcircuits[name].ports, netlist)
    direction = "rise" if constraint == "rise_constraint" else "fall"
    values = table(LIBRARIES / f"{name}.lib", pin, kind, constraint)
    if kind == "min_pulse_width":
        value = values[0][column] * 1e-12
        searches = [Search("pulse", pin, direction, slews[column], slews[column], state, side,
                           *planner.bracket("pulse", direction, slews[column], slews[column]))
                    for state, side in enumerate(planner.pulse_states())]
    else:
        value = values[row][column] * 1e-12
        search_kind = kind.split("_")[0]
        searches = [Search(search_kind, pin, direction, slews[row], slews[column], state, side,
                           *planner.bracket(search_kind, direction, slews[row], slews[column]))
                    for state, side in enumerate(planner.side_states(pin))]

    outcomes = run_trials(engine, planner, searches, value)
    # the written value is the worst side state's, so only that one must fail outside it
    assert all(inside for inside, _ in outcomes.values())
    assert any(not outside for _, outside in outcomes.values())


def test_side_states_where_the_pin_decides(corner, cells, subcircuits):
    cell = cells["DFFHQNx1_ASAP7_75t_R"]
    planner = Planner(corner, cell, subcircuits[cell.name].ports, "flop.sp")
    assert planner.side_states("D") == [{}]
    assert planner.pulse_states() == [{"D": 0}, {"D": 1}]


def planner_of(corner, cells, subcircuits, name):
    return Planner(corner, cells[name], subcircuits[name].ports, f"{name}.sp")


def test_scan_side_states_and_plans(corner, cells, subcircuits):
    planner = planner_of(corner, cells, subcircuits, "SDFHx1_ASAP7_75t_R")
    assert planner.side_states("D") == [{"SE": 0, "SI": 0}, {"SE": 0, "SI": 1}]
    assert planner.side_states("SE") == [{"D": 0, "SI": 1}, {"D": 1, "SI": 0}]
    assert len(planner.pulse_states()) == 8
    # SE rising with SI high and D low stores 1, so the slave starts at 0 and QN falls at the clock
    search = Search("setup", "SE", "rise", 5e-12, 5e-12, 0, {"D": 0, "SI": 1}, -1e-10, 1e-10)
    plan = planner.plan(search, 50e-12)
    assert (plan.storage, plan.before, plan.after, plan.expect) == (0, 1, 0, "switch")
    assert (plan.reference, plan.reference_edge) == ("CLK", "rise")


def test_latch_plans(corner, cells, subcircuits):
    planner = planner_of(corner, cells, subcircuits, "DHLx2_ASAP7_75t_R")
    setup = planner.plan(Search("setup", "D", "rise", 5e-12, 5e-12, 0, {}, -1e-10, 1e-10), 50e-12)
    assert (setup.storage, setup.before, setup.after, setup.expect) == (0, 0, 1, "switch")
    assert (setup.reference, setup.reference_edge) == ("D", "rise")
    hold = planner.plan(Search("hold", "D", "rise", 5e-12, 5e-12, 0, {}, -1e-10, 1e-10), 50e-12)
    assert (hold.storage, hold.before, hold.after, hold.expect) == (0, 0, 0, "still")
    assert hold.parameters["from_CLK"] == 1 and hold.parameters["to_CLK"] == 0


def test_clock_gate_plans(corner, cells, subcircuits):
    planner = planner_of(corner, cells, subcircuits, "ICGx1_ASAP7_75t_R")
    assert planner.side_states("ENA") == [{"SE": 0}]
    assert planner.pulse_states() == [{"ENA": 0, "SE": 1}, {"ENA": 1, "SE": 0}, {"ENA": 1, "SE": 1}]
    # ENA falling before the clock gates it off, so GCLK must stay low
    gated = planner.plan(Search("setup", "ENA", "fall", 5e-12, 5e-12, 0, {"SE": 0}, -1e-10, 1e-10), 50e-12)
    assert (gated.storage, gated.before, gated.after, gated.expect) == (1, 0, 0, "still")
    enabled = planner.plan(Search("setup", "ENA", "rise", 5e-12, 5e-12, 0, {"SE": 0}, -1e-10, 1e-10), 50e-12)
    assert (enabled.storage, enabled.after, enabled.expect) == (0, 1, "switch")
    pulse = planner.plan(Search("pulse", "CLK", "rise", 5e-12, 5e-12, 1, {"ENA": 1, "SE": 0}, 1e-12, 2e-10),
                         30e-12)
    assert pulse.expect == "pulse" and pulse.storage == 1


def test_still_trial_fails_on_a_glitch_just_past_ten_percent(corner, cells, subcircuits):
    planner = planner_of(corner, cells, subcircuits, "ICGx1_ASAP7_75t_R")
    search = Search("setup", "ENA", "fall", 5e-12, 5e-12, 0, {"SE": 0}, -1e-10, 1e-10)
    point = planner.trial(search, 50e-12)
    base = {"tref": 1e-10, "vstart": 0.0, "vend": 0.0, "vmin": 0.0}
    assert planner.outcome(point, base | {"vmax": 0.0699}, "x") == (True, 0.0)
    assert planner.outcome(point, base | {"vmax": 0.0701}, "x") == (False, None)


def test_trial_that_stops_the_solver_runs_again_at_half_the_step():
    from irlpi.char.constraint import run_searches
    search = Search("setup", "D", "rise", 5e-12, 5e-12, 0, {}, -100e-12, 100e-12)
    solver = Solver([1e-12])
    run_searches(solver, [("X", Trials(), [search])])
    assert search.done
    assert "step 5e-13" in solver.blocks


def test_trial_that_fails_again_stops_the_search():
    from irlpi.char.constraint import run_searches
    from irlpi.errors import SimulationError
    search = Search("setup", "D", "rise", 5e-12, 5e-12, 0, {}, -100e-12, 100e-12)
    with pytest.raises(SimulationError, match="Timestep too small"):
        run_searches(Solver([1e-12, 5e-13]), [("X", Trials(), [search])])
