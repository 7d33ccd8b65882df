import json
from pathlib import Path

import pytest

from irlpi.check import driver as check
from irlpi.check.constraints import Bound

RECORD = Path(__file__).parent / "cases" / "network" / "three_wires.json"
BOUND = Bound(5.0, 2.0)
# the bus run's figures: the driver pin's in seconds, the far end's in ps
QUIET = {"rise": {"near_delay": 252.0e-12, "near_slew": 805.0e-12, "far_delay": 408.5, "far_slew": 970.1},
         "fall": {"near_delay": 205.5e-12, "near_slew": 614.8e-12, "far_delay": 353.3, "far_slew": 803.7}}


class Driver:
    def __init__(self, direction):
        self.direction = direction


def played(tmp_path, monkeypatch, driver_ps):
    """net_playback on a synthetic record, every step but the network stubbed, the driver giving driver_ps."""
    record = json.loads(RECORD.read_text()) | {"quiet": QUIET, "run": "bus-tt-test"}
    path = tmp_path / "bus" / "case" / "bus.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record))
    monkeypatch.setattr(check, "holding_resistance", lambda *arguments: {"low": 2000.0, "high": 2700.0})
    monkeypatch.setattr(check, "read_header", lambda path: None)
    monkeypatch.setattr(check, "clock_transition", lambda kit, library, edge: 20.0)
    monkeypatch.setattr(check, "receiver_capacitance", lambda *arguments: 0.6e-15)
    monkeypatch.setattr(check, "read_driver", lambda path, cell, pin, related, kind, direction, slew:
                        Driver(direction))
    monkeypatch.setattr(check, "drive", lambda driver, conductance, capacitance, nodes: (driver, nodes))

    def measure(kind):
        def figure(driver, response, node):
            where = "pin" if node == 0 else "far"
            return driver_ps[(driver.direction, f"{where} {kind}")] * 1e-12
        return figure

    monkeypatch.setattr(check, "measure_delay", measure("delay"))
    monkeypatch.setattr(check, "measure_transition", measure("transition"))

    class Kit:
        def liberty(self, corner):
            return None

    return check.net_playback(Kit(), "tt", path, tmp_path / "lib", tmp_path / "work", 1, BOUND)


def exact():
    figures = {}
    for direction, quiet in QUIET.items():
        figures[(direction, "pin delay")] = quiet["near_delay"] * 1e12
        figures[(direction, "pin transition")] = quiet["near_slew"] * 1e12
        figures[(direction, "far delay")] = quiet["far_delay"]
        figures[(direction, "far transition")] = quiet["far_slew"]
    return figures


def test_the_bus_run_figures_are_read_in_ps(tmp_path, monkeypatch):
    rows = played(tmp_path, monkeypatch, exact())
    assert len(rows) == 8 and all(row.passed and row.gate for row in rows)
    by_figure = {(row.edge, row.figure): row for row in rows}
    assert by_figure[("rise", "pin delay")].table_value == pytest.approx(252.0, rel=1e-9, abs=0)
    assert by_figure[("fall", "far transition")].table_value == pytest.approx(803.7, rel=1e-9, abs=0)
    assert by_figure[("rise", "pin delay")].bound == pytest.approx(12.6, rel=1e-9, abs=0)
    assert "bus-tt-test" in by_figure[("rise", "pin delay")].note


@pytest.mark.parametrize("share, passed", [(0.0499, True), (0.0501, False), (-0.0499, True), (-0.0501, False)])
def test_a_net_figure_just_past_the_bound_fails(tmp_path, monkeypatch, share, passed):
    figures = exact()
    figures[("fall", "pin delay")] = 205.5 * (1 + share)
    rows = played(tmp_path, monkeypatch, figures)
    judged = {(row.edge, row.figure): row.passed for row in rows}
    assert judged.pop(("fall", "pin delay")) == passed
    assert all(judged.values())
