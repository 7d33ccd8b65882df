import dataclasses
import re
from pathlib import Path

import pytest

from irlpi.char.cells import load_cells
from irlpi.char.constraint import Planner, grid_order, run_searches, take_states
from irlpi.char.search import Search
from irlpi.errors import InputError, SimulationError
from irlpi.kit.netlist import prepare_cell
from irlpi.liberty.reader import read_library
from irlpi.spice.runner import Sweep
from conftest import Solver, Trials



def table(library, pin, kind, constraint):
    """A constraint table of one pin, read back from a written library."""
    text = library.read_text()
    block = text.split(f"pin ({pin}) {{", 1)[1].split(f"timing_type : {kind} ;", 1)[1]
    group = re.search(rf"{constraint} \(\w+\) {{(.*?)}}", block, re.S).group(1)
    rows = re.findall(r'"([^"]+)"', group.split("values", 1)[1])
    return [[float(value) for value in row.split(",")] for row in rows]


def run_trials(engine, planner, searches, value):
    """Outcomes of the relaxed end and of trials 0.5 ps inside and outside value, for each search."""
    take_states(engine, [(planner, searches)])
    outcomes = {}
    for search in searches:
        points = [planner.trial(search, search.high), planner.trial(search, value + 0.5e-12),
                  planner.trial(search, value - 0.5e-12)]
        sweep = Sweep("trial", planner.circuit(search), points)
        engine.run([sweep])
        relaxed, inside, outside = (planner.outcome(point, sweep.results[index], "trial")
                                    for index, point in enumerate(points))
        outcomes[search.state] = tuple(_passes(search, outcome, relaxed[1]) for outcome in (inside, outside))
    return outcomes


def _passes(search, outcome, relaxed):
    search.relaxed = relaxed
    excess = search.excess(*outcome)
    return excess is not None and excess <= 0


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
        searches = [planner.search("pulse", pin, direction, slews[column], slews[column], state, side)
                    for state, side in enumerate(planner.pulse_states())]
    else:
        # a table may hold more slews than the kit's index
        written = read_library(LIBRARIES / f"{name}.lib").timing_table(name, pin, cell.clock, kind, constraint)
        value = values[row][column] * 1e-12
        constrained, related = written.index_1[row] * 1e-12, written.index_2[column] * 1e-12
        search_kind = kind.split("_")[0]
        searches = [planner.search(search_kind, pin, direction, constrained, related, state, side)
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
    assert (plan.start.storage, plan.before, plan.after, plan.expect) == (0, 1, 0, "switch")
    assert plan.start.inputs == {"CLK": 0, "SE": 0, "D": 0, "SI": 1}
    assert (plan.reference, plan.reference_edge) == ("CLK", "rise")


def test_latch_plans(corner, cells, subcircuits):
    planner = planner_of(corner, cells, subcircuits, "DHLx2_ASAP7_75t_R")
    setup = planner.plan(Search("setup", "D", "rise", 5e-12, 5e-12, 0, {}, -1e-10, 1e-10), 50e-12)
    assert (setup.start.storage, setup.before, setup.after, setup.expect) == (0, 0, 1, "switch")
    assert (setup.reference, setup.reference_edge) == ("D", "rise")
    hold = planner.plan(Search("hold", "D", "rise", 5e-12, 5e-12, 0, {}, -1e-10, 1e-10), 50e-12)
    assert (hold.start.storage, hold.before, hold.after, hold.expect) == (0, 0, 0, "still")
    assert hold.start.inputs == {"CLK": 1, "D": 0}
    assert hold.parameters["from_CLK"] == 1 and hold.parameters["to_CLK"] == 0


def test_clock_gate_plans(corner, cells, subcircuits):
    planner = planner_of(corner, cells, subcircuits, "ICGx1_ASAP7_75t_R")
    assert planner.side_states("ENA") == [{"SE": 0}]
    assert planner.pulse_states() == [{"ENA": 0, "SE": 1}, {"ENA": 1, "SE": 0}, {"ENA": 1, "SE": 1}]
    # ENA falling before the clock gates it off, so GCLK must stay low
    gated = planner.plan(Search("setup", "ENA", "fall", 5e-12, 5e-12, 0, {"SE": 0}, -1e-10, 1e-10), 50e-12)
    assert (gated.start.storage, gated.before, gated.after, gated.expect) == (1, 0, 0, "still")
    enabled = planner.plan(Search("setup", "ENA", "rise", 5e-12, 5e-12, 0, {"SE": 0}, -1e-10, 1e-10), 50e-12)
    assert (enabled.start.storage, enabled.after, enabled.expect) == (0, 1, "switch")
    pulse = planner.plan(Search("pulse", "CLK", "rise", 5e-12, 5e-12, 1, {"ENA": 1, "SE": 0}, 1e-12, 2e-10),
                         30e-12)
    assert pulse.expect == "pulse" and pulse.start.storage == 1


def test_still_trial_fails_on_a_glitch_just_past_ten_percent(corner, cells, subcircuits):
    planner = planner_of(corner, cells, subcircuits, "ICGx1_ASAP7_75t_R")
    search = planner.search("setup", "ENA", "fall", 5e-12, 5e-12, 0, {"SE": 0})
    assert search.criterion == "glitch"
    point = planner.trial(search, 50e-12)
    base = {"tref": 1e-10, "vstart": 0.0, "vend": 0.0, "vmin": 0.0}
    search.relaxed = 0.0
    assert search.excess(*planner.outcome(point, base | {"vmax": 0.0699}, "x")) < 0
    assert search.excess(*planner.outcome(point, base | {"vmax": 0.0701}, "x")) > 0
    # a latch that flipped did not store the value
    assert search.excess(*planner.outcome(point, base | {"vmax": 0.7, "vend": 0.7}, "x")) is None


def test_trial_that_stops_the_solver_runs_again_at_half_the_step():
    search = Search("setup", "D", "rise", 5e-12, 5e-12, 0, {}, -100e-12, 100e-12)
    solver = Solver([1e-12])
    run_searches(solver, [("X", Trials(), [search])])
    assert search.done
    assert "step 5e-13" in solver.blocks


def test_trial_that_fails_again_stops_the_search():
    search = Search("setup", "D", "rise", 5e-12, 5e-12, 0, {}, -100e-12, 100e-12)
    with pytest.raises(SimulationError, match="Timestep too small"):
        run_searches(Solver([1e-12, 5e-13]), [("X", Trials(), [search])])


def test_grid_order_starts_in_the_middle_and_guesses_from_nearer_neighbours():
    table = [Search("setup", "D", "rise", row, column, 0, {}, -1.0, 1.0) for row in range(7) for column in range(7)]
    ordered = grid_order(table, 7, 7)
    place = {id(search): (int(search.constrained_slew), int(search.related_slew)) for search in table}
    assert place[id(ordered[0])] == (3, 3) and ordered[0].after == ()
    by_place = {place[id(search)]: search for search in table}
    assert [place[id(n)] for n in by_place[3, 4].after] == [(3, 3)]
    assert [place[id(n)] for n in by_place[3, 6].after] == [(3, 5), (3, 4)]
    assert [place[id(n)] for n in by_place[0, 3].after] == [(1, 3), (2, 3)]
    assert [place[id(n)] for n in by_place[5, 1].after] == [(4, 1), (5, 2), (4, 2)]
    # every neighbour comes before the point that waits on it
    position = {id(search): index for index, search in enumerate(ordered)}
    assert all(position[id(n)] < position[id(search)] for search in table for n in search.after)

    pulses = [Search("pulse", "CLK", "rise", slew, slew, 0, {}, 0.0, 1.0) for slew in range(7)]
    ordered = grid_order(pulses, 7)
    assert ordered[0] is pulses[3]
    assert pulses[1].after == (pulses[2], pulses[3]) and pulses[4].after == (pulses[3],)


def test_storage_that_is_not_a_node_name_is_refused(tmp_path):
    text = (Path(__file__).parents[1] / "irlpi" / "char" / "cells.toml").read_text()
    path = tmp_path / "cells.toml"
    path.write_text(text.replace('storage = "N_M11_g"', 'storage = "N_M11 g"', 1))
    with pytest.raises(InputError, match="'N_M11 g' is not a node name"):
        load_cells(path)


@pytest.mark.parametrize("node, error, message", [
    ("N_M99_g", SimulationError, "non-existent node - xdut.n_m99_g"),
    ("N_M13_g", SimulationError, "off its rail before the first edge"),
])
def test_storage_node_that_is_missing_or_wrong_fails(corner, cells, subcircuits, prepared, engine,
                                                     node, error, message):
    cell = dataclasses.replace(cells["DFFHQNx1_ASAP7_75t_R"], storage=node)
    planner = Planner(corner, cell, subcircuits[cell.name].ports, prepared[cell.name])
    search = planner.search("setup", "D", "rise", 40e-12, 40e-12, 0, {})
    with pytest.raises(error, match=message):
        take_states(engine, [(planner, [search])])


def test_clocked_start_repeats_the_second_simulation(kit, corner, cells, subcircuits, engine, tmp_path):
    """DFFHQNx3 D hold_rising fall_constraint at 320 and 80 ps: 12.43 ps in a second simulation made at
    review from a clocked start, against 9.68 ps from the DC start."""
    name = "DFFHQNx3_ASAP7_75t_R"
    netlist = tmp_path / f"{name}.sp"
    netlist.write_text(prepare_cell(subcircuits, name, kit.cell_netlist))
    planner = Planner(corner, cells[name], subcircuits[name].ports, netlist)
    search = planner.search("hold", "D", "fall", 320e-12, 80e-12, 0, {})
    take_states(engine, [(planner, [search])])
    run_searches(engine, [(name, planner, [search])])
    assert search.result == pytest.approx(12.43e-12, abs=0.5e-12)


def grid_cell(tmp_path, entry):
    text = (Path(__file__).parents[1] / "irlpi" / "char" / "cells.toml").read_text()
    start = text.index("[[SDFHx1_ASAP7_75t_R.constraint_grid]]")
    end = text.index("# latch, transparent while CLK is high")
    path = tmp_path / "cells.toml"
    path.write_text(text[:start] + "[[SDFHx1_ASAP7_75t_R.constraint_grid]]\n" + entry + "\n" + text[end:])
    return load_cells(path)["SDFHx1_ASAP7_75t_R"]


@pytest.mark.parametrize("entry, message", [
    ('pin = "SE"\nkind = "setup"\nconstrained_ps = [28.3]\n', "needs pin, kind, constrained_ps and related_ps"),
    ('pin = "CLK"\nkind = "setup"\nconstrained_ps = [28.3]\nrelated_ps = []\n', "CLK setup, which is not"),
    ('pin = "SE"\nkind = "pulse"\nconstrained_ps = [28.3]\nrelated_ps = []\n', "SE pulse, which is not"),
    ('pin = "SE"\nkind = "setup"\nconstrained_ps = [0.0]\nrelated_ps = []\n', "list of positive slews"),
    ('pin = "SE"\nkind = "setup"\nconstrained_ps = [28.3]\nrelated_ps = "113"\n', "list of positive slews"),
])
def test_garbled_constraint_grid_is_refused(tmp_path, entry, message):
    with pytest.raises(InputError, match=message):
        grid_cell(tmp_path, entry)


def test_constraint_grid_adds_its_slews_to_one_table(corner, cells, subcircuits):
    planner = planner_of(corner, cells, subcircuits, "SDFHx1_ASAP7_75t_R")
    slews = tuple(slew * 1e-12 for slew in corner.header.slew_index)
    constrained, related = planner.grid("setup", "SE", slews)
    assert [round(slew * 1e12, 6) for slew in constrained] == [5, 10, 20, 28.3, 40, 80, 160, 320]
    assert [round(slew * 1e12, 6) for slew in related] == [5, 10, 20, 40, 80, 113.1, 160, 320]
    assert planner.grid("hold", "SE", slews) == (slews, slews) == planner.grid("setup", "D", slews)
    searches = planner.searches(slews)
    setup = [search for search in searches if (search.kind, search.pin) == ("setup", "SE")]
    # two side states and both directions on an 8 by 8 grid, whose middle point is 40 and 80 ps
    assert len(setup) == 4 * 64
    middle = [search for search in setup if not search.after]
    assert {(round(s.constrained_slew * 1e12, 6), round(s.related_slew * 1e12, 6)) for s in middle} == {(40, 80)}


def test_constraint_tables_follow_the_grid_of_their_searches(cells):
    from irlpi.char.constraint import constraint_tables
    from irlpi.char.run import constraint_table
    cell = cells["SDFHx1_ASAP7_75t_R"]
    searches = []
    for direction in ("rise", "fall"):
        for state, shift in ((0, 0.0), (1, 1e-12)):
            for row in (5e-12, 28.3e-12, 40e-12):
                for column in (5e-12, 113.1e-12):
                    search = Search("setup", "SE", direction, row, column, state, {}, -1.0, 1.0)
                    value = row + 2 * column + shift * (1 if column > 1e-10 else -1)
                    search.passing, search.failing = (value, -0.1), (value - 0.05e-12, 0.1)
                    searches.append(search)
    tables, _ = constraint_tables(searches, ())
    rows, columns, values = tables[("setup", "SE", "rise")]
    assert rows == (5e-12, 28.3e-12, 40e-12) and columns == (5e-12, 113.1e-12)
    # the worst side state of each point: state 0 at the first column, state 1 at the second
    assert values[1] == pytest.approx([28.3e-12 + 10e-12, 28.3e-12 + 226.2e-12 + 1e-12], rel=1e-6, abs=0)
    table = constraint_table(cell, "setup", "SE", tables, 1e-12)
    assert table.constrained_index == (5.0, 28.3, 40.0) and table.related_index == (5.0, 113.1)
    assert table.timing_type == "setup_rising" and table.rise[2][1] == pytest.approx(40 + 226.2 + 1, rel=1e-6, abs=0)
    tables[("setup", "SE", "fall")] = (rows[:2], columns, values[:2])
    with pytest.raises(ValueError, match="different grids"):
        constraint_table(cell, "setup", "SE", tables, 1e-12)
