import copy
import json
import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from irlpi.bus.record import sealed
from irlpi.check.constraints import read_bound
from irlpi.check.pi_ceff import (BOUNDED, TEXTBOOK, check_pi_ceff, held_out_point, missing_held_out, net_rows,
                                 worst)
from irlpi.errors import InputError, IrlpiError
from irlpi.reduce.net import FIGURES, open_net
from irlpi.reduce.run import METHODS, reduce_record

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "reduce" / "ICGx3_ASAP7_75t_R_M7_500um_load16.json"
LIBRARY = ROOT / "lib"
BOUND = read_bound(section="pi_ceff")
# transistor figures in ps by edge: pin delay, pin transition, far delay, far transition
TRUTH = {"rise": (100.0, 20.0, 300.0, 900.0), "fall": (40.0, 30.0, 250.0, 800.0)}


def reduction(cell="ICGx3_ASAP7_75t_R", length=500.0, load=16.0):
    """A reduction record whose every method gives the transistor figures exactly."""
    edges = {}
    for edge, values in TRUTH.items():
        truth = dict(zip(FIGURES, values))
        figures = {method: dict(truth) for method in METHODS}
        figures["through_pi"] = {name: truth[name] for name in ("pin_delay_ps", "pin_transition_ps")}
        figures["ramp_resistance_miller_1"]["resistance_ohm"] = 1400.0
        edges[edge] = {"ngspice": dict(truth), "figures": figures}
    return {"cell": cell, "length_um": length, "receiver_load_inputs": load, "edges": edges}


def with_value(edge, method, figure, value, base=None):
    record = copy.deepcopy(base or reduction())
    record["edges"][edge]["figures"][method][figure] = value
    return record


def row(rows, edge, method, figure):
    found = [item for item in rows if (item.edge, item.method, item.figure) == (edge, method, figure)]
    assert len(found) == 1
    return found[0]


# rows and the bound

def test_the_bound_is_the_specs():
    assert (BOUND.error_pct, BOUND.error_ps) == (5.0, 2.0)


def test_rows_of_every_method_with_irlpi_alone_gated():
    rows = net_rows(reduction(), "net", BOUND, False)
    # per edge: 4 figures of irlpi, 2 of through_pi, 4 of each of the 4 ramps and 4 of the ramp behind R
    assert len(rows) == 2 * (4 + 2 + 4 * 4 + 4)
    assert {item.method for item in rows if item.gate} == {BOUNDED}
    assert len([item for item in rows if item.gate]) == 8
    assert all(item.passed and item.error == 0 for item in rows)
    first = row(rows, "fall", "irlpi", "far_transition_ps")
    assert (first.cell, first.net, first.length_um, first.receiver_load, first.held_out) == \
        ("ICGx3_ASAP7_75t_R", "net", 500.0, 16.0, False)


@pytest.mark.parametrize("figure, truth, limit", [
    # 5 percent of 100 ps is above 2 ps, and 5 percent of 20 ps below it
    ("pin_delay_ps", 100.0, 5.0),
    ("pin_transition_ps", 20.0, 2.0),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_figure_just_past_the_bound_fails_and_one_just_inside_passes(figure, truth, limit, sign):
    for offset, passed in ((limit * 1.001, False), (limit * 0.999, True)):
        rows = net_rows(with_value("rise", "irlpi", figure, truth + sign * offset), "net", BOUND, False)
        checked = row(rows, "rise", "irlpi", figure)
        assert checked.limit == pytest.approx(limit, rel=1e-12, abs=0)
        assert checked.error == pytest.approx(sign * offset, rel=1e-9, abs=0)
        assert checked.passed is passed
        assert checked.gate


def test_a_textbook_figure_past_the_bound_is_reported_ungated():
    rows = net_rows(with_value("fall", TEXTBOOK, "pin_transition_ps", 10.0), "net", BOUND, True)
    checked = row(rows, "fall", TEXTBOOK, "pin_transition_ps")
    assert (checked.error, checked.passed, checked.gate, checked.held_out) == (-20.0, False, False, True)
    assert all(item.passed for item in rows if item.gate)


# worst

@pytest.mark.parametrize("errors, net", [((3.0, 1.5), "second"), ((1.5, 3.0), "first")])
def test_worst_takes_the_largest_share_of_the_bound_in_either_order(errors, net):
    # 3 ps on a 100 ps pin delay is 0.6 of its 5 ps bound; 1.5 ps of the same is 0.3. The second net's far
    # delay is 9 ps off 300 (0.6 of 15 ps) and the first's 14 ps (0.93), so the first has the worst far delay
    first = with_value("rise", "irlpi", "pin_delay_ps", 100.0 + errors[0])
    first = with_value("rise", "irlpi", "far_delay_ps", 286.0, first)
    second = with_value("rise", "irlpi", "pin_delay_ps", 100.0 + errors[1])
    second = with_value("rise", "irlpi", "far_delay_ps", 309.0, second)
    rows = net_rows(first, "first", BOUND, False) + net_rows(second, "second", BOUND, False)
    for ordered in (rows, rows[::-1]):
        chosen = {item.figure: item for item in worst(ordered)}
        assert list(chosen) == list(FIGURES)
        assert chosen["pin_delay_ps"].net == ("first" if errors[0] > errors[1] else "second")
        assert chosen["far_delay_ps"].net == "first"
        assert all(item.method == BOUNDED for item in chosen.values())


@pytest.mark.parametrize("order", [1, -1])
def test_worst_weighs_the_share_not_the_error(order):
    # 1.8 ps on a 20 ps transition is 0.9 of 2 ps, and 4 ps on a 100 ps transition 0.8 of 5 ps
    first = with_value("rise", "irlpi", "pin_transition_ps", 21.8)
    second = reduction()
    second["edges"]["rise"]["ngspice"]["pin_transition_ps"] = 100.0
    for values in second["edges"]["rise"]["figures"].values():
        values["pin_transition_ps"] = 100.0
    second = with_value("rise", "irlpi", "pin_transition_ps", 104.0, second)
    rows = (net_rows(first, "first", BOUND, False) + net_rows(second, "second", BOUND, False))[::order]
    chosen = {item.figure: item for item in worst(rows)}
    assert chosen["pin_transition_ps"].net == "first"
    assert chosen["pin_transition_ps"].error == pytest.approx(1.8, rel=1e-9, abs=0)


def test_worst_of_the_textbook_leaves_irlpi_out():
    record = with_value("rise", TEXTBOOK, "pin_delay_ps", 50.0)
    record = with_value("fall", "irlpi", "pin_delay_ps", 41.0, record)
    rows = net_rows(record, "net", BOUND, False)
    assert row(worst(rows), "fall", BOUNDED, "pin_delay_ps").error == pytest.approx(1.0, rel=1e-9, abs=0)
    assert row(worst(rows, TEXTBOOK), "rise", TEXTBOOK, "pin_delay_ps").error == -50.0


# garbled reductions

def without(path):
    record = reduction()
    entry = record
    for key in path[:-1]:
        entry = entry[key]
    del entry[path[-1]]
    return record


@pytest.mark.parametrize("record, message", [
    (without(("edges", "fall")), "does not hold both edges"),
    (without(("edges",)), "does not hold both edges"),
    (reduction() | {"edges": {"rise": {}, "fall": {}, "both": {}}}, "does not hold both edges"),
    (reduction() | {"edges": [1, 2]}, "does not hold both edges"),
    (without(("edges", "rise", "ngspice")), "rise has no ngspice figures"),
    (without(("edges", "fall", "ngspice", "far_delay_ps")), "fall has no ngspice far_delay_ps"),
    (without(("edges", "rise", "figures", "irlpi")), "rise has no irlpi figures"),
    (without(("edges", "fall", "figures", "through_pi")), "fall has no through_pi figures"),
])
def test_a_reduction_short_of_an_edge_or_figures_is_refused(record, message):
    with pytest.raises(IrlpiError, match=f"reduction of net {message}"):
        net_rows(record, "net", BOUND, False)


def test_an_edge_without_figures_is_refused():
    with pytest.raises(IrlpiError, match="reduction of net rise has no figures"):
        net_rows(without(("edges", "rise", "figures")), "net", BOUND, False)


@pytest.mark.parametrize("value", ["52.7", math.nan, math.inf, -52.7, 0.0, True, None])
@pytest.mark.parametrize("where", ["irlpi", "ngspice", TEXTBOOK])
def test_a_garbled_figure_is_refused(value, where):
    record = reduction()
    entries = record["edges"]["rise"]
    target = entries["ngspice"] if where == "ngspice" else entries["figures"][where]
    target["pin_delay_ps"] = value
    with pytest.raises(IrlpiError, match=rf"rise {where} pin_delay_ps is .*, not a positive number"):
        net_rows(record, "net", BOUND, False)


def test_an_irlpi_figure_left_out_is_refused():
    # a method reported beside may lack a figure (through_pi has no far end), the gated one may not
    with pytest.raises(IrlpiError, match="reduction of net rise has no irlpi far_delay_ps"):
        net_rows(without(("edges", "rise", "figures", "irlpi", "far_delay_ps")), "net", BOUND, False)
    rows = net_rows(reduction(), "net", BOUND, False)
    assert {item.figure for item in rows if item.method == "through_pi"} == {"pin_delay_ps", "pin_transition_ps"}


# held-out coverage

STUDY = SimpleNamespace(drivers=("DFFHQNx1_ASAP7_75t_R", "ICGx3_ASAP7_75t_R"), held_out_lengths_um=(250.0, 500.0),
                        held_out_receiver_loads=(2.0, 16.0))


def test_held_out_points_by_length_or_load():
    assert held_out_point(STUDY, reduction(length=500.0, load=4.0))
    assert held_out_point(STUDY, reduction(length=300.0, load=16.0))
    assert not held_out_point(STUDY, reduction(length=300.0, load=4.0))


def test_missing_held_out_names_the_missing_combination():
    covered = [reduction(driver, length, load) for driver in STUDY.drivers for length in (250.0, 500.0)
               for load in (2.0, 16.0)]
    assert missing_held_out(STUDY, covered) == []
    short = [item for item in covered if (item["cell"], item["length_um"], item["receiver_load_inputs"])
             != ("ICGx3_ASAP7_75t_R", 500.0, 2.0)]
    assert missing_held_out(STUDY, short) == [("ICGx3_ASAP7_75t_R", 500.0, 2.0)]
    # a net off the held-out points covers nothing
    assert len(missing_held_out(STUDY, short + [reduction("ICGx3_ASAP7_75t_R", 300.0, 2.0)])) == 1


# inputs of the check

def check(records, lib, work):
    return check_pi_ceff(None, "tt", lib, records, work, 1, BOUND, STUDY, "irlpi check pi-ceff")


def test_a_missing_bus_record_fails(tmp_path):
    with pytest.raises(InputError, match="bus record not found; irlpi bus writes it"):
        check([tmp_path / "bus" / "absent" / "bus.json"], LIBRARY, tmp_path / "work")


def test_a_garbled_bus_record_fails(tmp_path):
    path = tmp_path / "bus" / "garbled" / "bus.json"
    path.parent.mkdir(parents=True)
    path.write_text(CASE.read_text()[:-200])
    with pytest.raises(InputError, match="cannot be read as a bus record"):
        check([path], LIBRARY, tmp_path / "work")
    with pytest.raises(InputError, match="cannot be read as a bus record"):
        open_net(None, "tt", path, LIBRARY, tmp_path / "work", 1)


def test_a_bus_record_short_of_a_key_fails(tmp_path):
    record = json.loads(CASE.read_text())
    del record["receiver_load_f"]
    path = tmp_path / "bus.json"
    path.write_text(json.dumps(sealed(record)))
    with pytest.raises(InputError, match="bus record has no receiver_load_f"):
        open_net(None, "tt", path, LIBRARY, tmp_path / "work", 1)


def test_a_bus_record_of_another_corner_fails(tmp_path):
    record = json.loads(CASE.read_text()) | {"corner": "ss"}
    path = tmp_path / "bus.json"
    path.write_text(json.dumps(sealed(record)))
    with pytest.raises(InputError, match="bus record is of corner ss, not tt"):
        open_net(None, "tt", path, LIBRARY, tmp_path / "work", 1)


def test_a_missing_library_fails(tmp_path):
    (tmp_path / "lib" / "tt").mkdir(parents=True)
    with pytest.raises(InputError, match="Liberty file not found"):
        check([CASE], tmp_path / "lib", tmp_path / "work")


# a committed held-out net against its own bus run

@pytest.fixture(scope="module")
def reduced(kit, tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    work = tmp_path_factory.mktemp("reduce")
    return reduce_record(kit, "tt", CASE, LIBRARY, work, 1, "irlpi reduce")


@pytest.mark.spice
def test_held_out_net_within_the_bound_of_its_bus_run(reduced):
    assert reduced["cell"] == "ICGx3_ASAP7_75t_R"
    assert reduced["holding_ohm"] > 0
    for edge, result in reduced["edges"].items():
        truth = result["ngspice"]
        ours = result["figures"][BOUNDED]
        for figure in FIGURES:
            limit = max(0.05 * truth[figure], 2.0)
            assert abs(ours[figure] - truth[figure]) <= limit, (edge, figure, ours[figure], truth[figure])
    rows = net_rows(reduced, CASE.stem, BOUND, held_out_point(STUDY, reduced))
    assert all(item.passed and item.held_out for item in rows if item.gate)


@pytest.mark.spice
def test_held_out_net_textbook_pin_transition_is_far_off(reduced):
    # the usual model's driver pin transition is the table's at Ceff, under half of the bus run's on this net
    for edge, result in reduced["edges"].items():
        truth = result["ngspice"]["pin_transition_ps"]
        textbook = result["figures"][TEXTBOOK]["pin_transition_ps"]
        assert abs(textbook - truth) > max(0.05 * truth, 2.0)
        assert textbook < 0.5 * truth, (edge, textbook, truth)
