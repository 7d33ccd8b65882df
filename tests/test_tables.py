import pytest

from irlpi.char.cells import Arc, Condition, consistent, leakage_states, when
from irlpi.char.delay import SAMPLE_CURRENTS, SAMPLE_TIMES, arc_tables
from irlpi.liberty.writer import CellModel, PinModel, write_library
from irlpi.spice.runner import Point, Sweep


class Header:
    voltage = 0.7
    voltage_unit = 1.0
    slew_derate = 1.0
    time_unit = 1e-12
    capacitance_unit = 1e-15
    current_unit = 1e-3


def samples(delay, sign):
    """Load current samples a picosecond apart from the delay on, holding the charge of 1.44 fF at 0.7 V."""
    times = {name: delay + number * 1e-12 for number, name in enumerate(SAMPLE_TIMES)}
    current = 1.44e-15 * 0.7 / ((len(SAMPLE_TIMES) - 1) * 1e-12)
    return times | {name: sign * current for name in SAMPLE_CURRENTS}


def figures(delay):
    return {"tin": 0.0, "tout": delay, "tupper": 10e-12, "tlower": 30e-12, "vstart": 0.7, "vend": 0.0,
            "supply": -1e-15, "loaded": 0.0} | samples(delay, -1.0)


def sweep_of(delays):
    """One fall point and one rise point for each side state, with the given fall delays."""
    points, results = [], {}
    for number, delay in enumerate(delays):
        for direction in ("fall", "rise"):
            points.append(Point((direction, number, 20.0, 1.44), "", (),
                                {"step": 1e-12, "duration": 1e-10, "start": 0.0}))
            result = figures(delay)
            if direction == "rise":
                result.update({"vstart": 0.0, "vend": 0.7, "tupper": 30e-12, "tlower": 10e-12})
                result.update(samples(delay, 1.0))
            results[len(points) - 1] = result
    sweep = Sweep("arc", "", points)
    sweep.results = results
    return sweep


@pytest.mark.parametrize("delays", [(50e-12, 80e-12), (80e-12, 50e-12)])
def test_slowest_side_state_is_written_in_either_order(delays):
    states = (Condition({}, None), Condition({}, None))
    arc = Arc("Y", "A", "combinational", "negative_unate", states, states)
    tables = arc_tables([sweep_of(delays)], arc, (20.0,), (1.44,), Header, lambda levels, storage: 0.0)
    assert tables.cell_fall[0][0] == pytest.approx(80.0, rel=1e-6, abs=0)
    # the current vector is the one of the state whose delay was written
    vector = tables.fall_current.vector(20.0, 1.44)
    assert vector.times[0] == pytest.approx(80.0, rel=1e-6, abs=0)
    assert tables.left_out == []


def test_transparent_states_follow_the_data(cells):
    latch = cells["DHLx2_ASAP7_75t_R"]
    assert consistent(latch, Condition({"CLK": 1, "D": 1}, 1))
    assert not consistent(latch, Condition({"CLK": 1, "D": 1}, 0))
    assert consistent(latch, Condition({"CLK": 0, "D": 1}, 0))
    assert len(leakage_states(latch)) == 6
    gate = cells["ICGx1_ASAP7_75t_R"]
    assert len(leakage_states(gate)) == 12
    assert when(gate, Condition({"CLK": 1, "ENA": 0, "SE": 0}, 1)) == "CLK * !ENA * !SE * GCLK"
    assert len(leakage_states(cells["SDFHx1_ASAP7_75t_R"])) == 32


def test_clock_gate_library_groups(cells, tmp_path, corner):
    gate = cells["ICGx1_ASAP7_75t_R"]
    pins = [PinModel("CLK", "input", clock=True), PinModel("ENA", "input"), PinModel("SE", "input"),
            PinModel("GCLK", "output")]
    path = tmp_path / "gate.lib"
    write_library(path, "gate", corner.header, CellModel(gate.name, 1.0, pins, gate.groups, data=gate.data), [])
    text = path.read_text()
    assert "clock_gating_integrated_cell : latch_posedge_precontrol ;" in text
    assert 'table : "L L L : - : L , L L H : - : H , L H L : - : H , L H H : - : H , H - - : - : N" ;' in text
    assert 'state_function : "CLK & IQ" ;' in text
    for role in ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin", "clock_gate_out_pin"):
        assert f"{role} : true ;" in text


def test_when_leaves_out_an_output_that_a_free_input_moves(cells):
    gate = cells["ICGx1_ASAP7_75t_R"]
    assert when(gate, Condition({"ENA": 1, "SE": 0}, 1)) == "ENA * !SE"
    assert when(gate, Condition({"ENA": 0, "SE": 0}, 0)) == "!ENA * !SE * !GCLK"
    flop = cells["DFFHQNx1_ASAP7_75t_R"]
    assert when(flop, Condition({"D": 1}, 1)) == "D * !QN"


def test_constraint_tables_of_two_grids_read_back_between_their_points(cells, tmp_path, corner):
    from irlpi.liberty.reader import read_library
    from irlpi.liberty.writer import ConstraintTable
    scan = cells["SDFHx1_ASAP7_75t_R"]
    kit = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
    denser = (5.0, 10.0, 20.0, 28.3, 40.0, 80.0, 160.0, 320.0)

    def values(rows, columns):
        return [[row + 2 * column for column in columns] for row in rows]

    se = PinModel("SE", "input")
    se.constraints = [ConstraintTable("CLK", "setup_rising", denser, kit, values(denser, kit), values(denser, kit)),
                      ConstraintTable("CLK", "hold_rising", kit, kit, values(kit, kit), values(kit, kit))]
    pins = [PinModel("CLK", "input", clock=True), PinModel("D", "input"), se, PinModel("SI", "input"),
            PinModel("QN", "output")]
    path = tmp_path / "scan.lib"
    write_library(path, "scan", corner.header, CellModel(scan.name, 1.0, pins, scan.groups, data=scan.data), [])
    text = path.read_text()
    assert "lu_table_template (constraint_8x7)" in text and "lu_table_template (constraint_7x7)" in text
    library = read_library(path)
    setup = library.timing_table(scan.name, "SE", "CLK", "setup_rising", "rise_constraint")
    assert setup.index_1 == denser
    # a plane is exact under bilinear lookup, inside the new interval and in the last one
    assert setup.lookup(30.0, 120.0) == pytest.approx(30.0 + 240.0, rel=1e-6, abs=0)
    assert setup.lookup(300.0, 200.0) == pytest.approx(300.0 + 400.0, rel=1e-6, abs=0)
