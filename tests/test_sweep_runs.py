import csv
import hashlib
import json
import re
from types import SimpleNamespace

import pytest

from irlpi.bus.geometry import build_bus
from irlpi.bus.run import BusRun
from irlpi.spice.runner import Point, Sweep, Tally
from irlpi.sweep.run import REFERENCES, Case, case_rows, case_sweep, lead_for, sweep_cases

VICTIM = "DFFHQNx1_ASAP7_75t_R"
SKEWS = (-100e-12, 0.0, 100e-12)


@pytest.fixture(scope="module")
def chunked(kit, tmp_path_factory):
    """The default net at three skews in one ngspice session: quiet, settled, -100 and 0 ps share a chunk."""
    run = BusRun(kit, "tt", tmp_path_factory.mktemp("sweep"), 1, VICTIM, "INVx1_ASAP7_75t_R",
                 "INVx2_ASAP7_75t_R", 1.0)
    sweep = case_sweep(run, build_bus(kit), 20, Case("same", "rise"), SKEWS, lead_for(run.corner, SKEWS[0]),
                       "sweep-tt-test")
    run.engine.run([sweep])
    return run, sweep


def test_point_at_minus_100ps_passes_the_quiet_check_and_keeps_its_disturbance(chunked):
    run, sweep = chunked
    _, _, rows = case_rows(run, sweep)
    early = rows[0]
    assert early["skew_ps"] == -100.0
    # the aggressors have switched before the victim clock and pulled the far end far off its rail
    assert early["disturbance_mv"] > 100
    assert rows[1]["disturbance_mv"] < 0.7
    assert early["crossings"] == 1


def alone(sweep, index):
    """The point as a deck of its own: its parameters in the .param line, and no alterparam or reset."""
    block = sweep.points[index].block
    values = dict(re.findall(r"^alterparam (\w+)=(\S+)$", block, flags=re.M))
    line = re.search(r"^\.param .*$", sweep.circuit, flags=re.M).group(0)
    kept = [word for word in line.split()[1:] if word.split("=")[0] not in values]
    circuit = sweep.circuit.replace(line, " ".join([".param"] + kept + [f"{name}={value}"
                                                                       for name, value in values.items()]))
    rest = "\n".join(text for text in block.splitlines() if not text.startswith(("alterparam", "reset")))
    point = sweep.points[index]
    return Sweep(f"alone {point.value}", circuit, [Point(("alone",) + point.value, rest, point.names, point.extra,
                                                         point.optional)], save=sweep.save)


def test_delay_change_matches_a_run_of_its_own(chunked):
    run, sweep = chunked
    position = REFERENCES + SKEWS.index(0.0)
    quiet, point = alone(sweep, 0), alone(sweep, position)
    run.engine.run([quiet, point])
    assert "alterparam" not in point.points[0].block and "alterparam" in sweep.points[position].block

    _, _, rows = case_rows(run, sweep)
    change = (point.results[0]["treceiver"] - point.results[0]["tclock"]
              - quiet.results[0]["treceiver"] + quiet.results[0]["tclock"])
    assert rows[1]["delay_change_ps"] == pytest.approx(change * 1e12, abs=0.1)
    # the coupled change is large, so a point that kept the quiet state would show here
    assert abs(change) > 50e-12


# ranges added to one case file

def sealed(record):
    body = json.dumps(record, sort_keys=True, separators=(",", ":"))
    return dict(record, digest=hashlib.sha256(body.encode()).hexdigest())


def test_ranges_add_to_one_file_and_overlaps_come_from_the_cache(kit, tmp_path, capsys):
    work = tmp_path / "work"
    path = work / "bus" / "default" / "bus.json"
    record = sealed({"run": "bus-tt-20261221T050000Z", "corner": "tt", "victim_driver": VICTIM,
                     "aggressor_driver": "INVx1_ASAP7_75t_R", "receiver": "INVx2_ASAP7_75t_R",
                     "receiver_load_inputs": 1.0, "segments": 20})

    def sweep(low, high, step):
        options = SimpleNamespace(bus_path=path, bus_record=record, bus=build_bus(kit), skew=(low, high), step=step,
                                  active=None, directions=("same",), edges=("rise",))
        return sweep_cases(kit, "tt", work, 1, options, "test")

    first = sweep(-100e-12, 0.0, 100e-12)
    second = sweep(0.0, 100e-12, 100e-12)
    third = sweep(-300e-12, -100e-12, 200e-12)
    # references and 0 ps are read again from the cache; -300 ps needs a longer lead and references of its own
    assert (first.points, second.points, third.points) == (Tally(4, 0), Tally(1, 3), Tally(3, 3))
    assert "1 of 2 skews were in same_rise.csv and agree; the file now holds 3 points" in capsys.readouterr().err

    csv_path = work / "sweep" / "default" / "same_rise.csv"
    with open(csv_path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert [(row["skew_ps"], row["lead_ps"]) for row in rows] == [("-300", "350"), ("-100", "150"), ("0", "150"),
                                                                  ("100", "150")]
    assert [row["run"] for row in rows] == [third.name, first.name, first.name, second.name]
    case = json.loads(csv_path.with_suffix(".json").read_text())
    assert [entry["run"] for entry in case["ranges"]] == [first.name, second.name, third.name]
    quiet = {entry["lead_ps"]: entry["quiet"]["delay_ps"] for entry in case["references"]}
    # the victim clock starts 200 ps later, which moves the quiet delay by numerical noise only; ngspice
    # prints 7 digits, 0.1 fs at 440 ps, and both leads gave the same print here
    assert quiet[350.0] == pytest.approx(quiet[150.0], rel=0, abs=1e-3)
