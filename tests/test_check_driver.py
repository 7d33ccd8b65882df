import json
from pathlib import Path

import pytest

from irlpi.bus.record import sealed
from irlpi.check import driver as check
from irlpi.check.constraints import Bound

from liberty_text import without_group

RECORD = Path(__file__).parent / "cases" / "network" / "three_wires.json"
BOUND = Bound(5.0, 2.0)
# the bus run's figures in ps
QUIET = {"rise": {"near_delay": 252.0, "near_slew": 805.0, "far_delay": 408.5, "far_slew": 970.1},
         "fall": {"near_delay": 205.5, "near_slew": 614.8, "far_delay": 353.3, "far_slew": 803.7}}


class Driver:
    def __init__(self, direction):
        self.direction = direction


def played(tmp_path, monkeypatch, driver_ps):
    """net_playback on a synthetic record, every step but the network stubbed, the driver giving driver_ps."""
    record = json.loads(RECORD.read_text()) | {"quiet": QUIET, "run": "bus-tt-test"}
    path = tmp_path / "bus" / "case" / "bus.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(sealed(record)))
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
        figures[(direction, "pin delay")] = quiet["near_delay"]
        figures[(direction, "pin transition")] = quiet["near_slew"]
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



def test_command_reports_an_edge_without_vectors_as_a_miss(tmp_path, monkeypatch, capsys):
    from irlpi.cli import main
    from irlpi.reduce import playback

    written = Path(__file__).parents[1] / "lib" / "tt" / "INVx1_ASAP7_75t_R.lib"
    folder = tmp_path / "lib" / "tt"
    folder.mkdir(parents=True)
    (folder / written.name).write_text(without_group(written.read_text(), "output_current_rise ()"))
    # the fall edge is played elsewhere; here only the missing rise edge matters
    monkeypatch.setattr(playback, "play_arc", lambda *arguments: [])
    status = main(["--work", str(tmp_path / "work"), "check", "driver", "--lib", str(tmp_path / "lib"),
                   "--cells", "INVx1_ASAP7_75t_R"])
    out = capsys.readouterr().out
    assert status == 1
    assert "no figure" in out
    assert "miss: INVx1_ASAP7_75t_R A to Y combinational rise delay at 5 ps and 0.72 fF: no figure" in out


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("quiet"), "no run name or no quiet figures"),
    (lambda record: record.pop("run"), "no run name or no quiet figures"),
    (lambda record: record["quiet"]["fall"].update(near_delay=None), "quiet fall near_delay is None"),
    (lambda record: record["quiet"]["rise"].update(far_slew="970"), "quiet rise far_slew is '970'"),
    (lambda record: record["quiet"]["rise"].pop("near_slew"), "quiet rise near_slew is None"),
])
def test_a_record_without_good_quiet_figures_is_refused(tmp_path, change, message):
    from irlpi.errors import InputError
    record = json.loads(RECORD.read_text()) | {"quiet": json.loads(json.dumps(QUIET)), "run": "bus-tt-test"}
    change(record)
    with pytest.raises(InputError, match=message):
        check.quiet_figures(record, tmp_path / "bus.json")
