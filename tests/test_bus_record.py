import argparse
import dataclasses
import json
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

import irlpi.bus.run
from irlpi.bus.deck import CROSSING_FIGURES, victim_figures
from irlpi.bus.geometry import Bus, build_bus
from irlpi.bus.ladder import ladder_totals
from irlpi.bus.record import TIME_FIGURES, UNITS, load_record, record_digest, sealed
from irlpi.cli import main
from irlpi.errors import InputError

CASE = Path(__file__).parent / "cases" / "sweep" / "work" / "bus" / "ICGx3" / "bus.json"
NAME = "ICGx3_ASAP7_75t_R_M7_300um_w0.032_s0.032"
SWEEP = ["sweep", "--skew=-100ps:200ps"]


# units and digest

def measured(vdd=0.7):
    """victim_figures of a clean rising run with one crossing, in seconds and volts."""
    figures = {"tclock": 20e-12, "vnear": 0.0, "vfar": 0.0, "vnearclock": 0.0, "vfarclock": 0.0002, "vfarend": vdd,
               "vend": 0.0, "tnear": 70e-12, "tnearfirst": 60e-12, "tnearsecond": 84e-12, "tfar": 90e-12,
               "tfarfirst": 75e-12, "tfarsecond": 120e-12, "treceiver": 110e-12, "crossing1": 110e-12,
               "extreme": 0.0}
    assert set(CROSSING_FIGURES) <= set(figures)
    return victim_figures(figures, SimpleNamespace(extra={"before": 0}), vdd)


def test_units_name_every_figure_of_the_record(kit):
    assert set(UNITS["quiet"]) == set(measured())
    assert all(UNITS["quiet"][key] == "ps" for key in TIME_FIGURES)
    bus = build_bus(kit)
    numbers = {field.name for field in dataclasses.fields(Bus)} - {"layer", "context"}
    assert set(UNITS["bus"]) == numbers
    assert set(UNITS["totals"]) == set(ladder_totals(bus))


def test_digest_covers_every_key_and_no_order():
    record = sealed({"run": "bus-tt-x", "quiet": {"rise": {"delay": 510.2}}, "segments": 20})
    assert record["digest"] == record_digest(record) == record_digest(dict(reversed(list(record.items()))))
    for change in ({"segments": 21}, {"run": "bus-tt-y"}, {"quiet": {"rise": {"delay": 510.20000000000005}}},
                   {"units": {}}, {"extra": None}):
        assert record_digest(record | change) != record["digest"]
    # the digest is not part of what it covers
    assert record_digest(record | {"digest": "0"}) == record["digest"]


class Run:
    """BusRun in place of ngspice: one fixed run for each edge."""
    load_input = 0.6e-15

    def __init__(self, *arguments):
        self.engine = SimpleNamespace(run=lambda sweeps: None, version="ngspice-test")

    def quiet(self, bus, segments):
        return None, "* deck\n"

    def figures(self, sweep):
        return {"rise": measured(), "fall": measured()}


def test_bus_writes_every_time_in_ps_and_seals_the_record(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(irlpi.bus.run, "BusRun", Run)
    options = argparse.Namespace(driver="ICGx3_ASAP7_75t_R", aggressor_driver="INVx2_ASAP7_75t_R",
                                 aggressor_candidates=None, receiver="INVx2_ASAP7_75t_R", receiver_load=1.0,
                                 segments=20, name=None, return_lines="none")
    folder, record = irlpi.bus.run.build_and_run(kit, "tt", tmp_path, 1, build_bus(kit), options, "irlpi bus")
    path = folder / "bus.json"
    assert json.loads(path.read_text()) == record == load_record(path)
    assert record["digest"] == record_digest(record) and record["units"] == UNITS
    rise = record["quiet"]["rise"]
    assert rise["near_delay"] == pytest.approx(50.0, rel=1e-9, abs=0)
    assert rise["near_slew"] == pytest.approx(24.0, rel=1e-9, abs=0)
    assert rise["far_slew"] == pytest.approx(45.0, rel=1e-9, abs=0)
    assert rise["delay"] == pytest.approx(90.0, rel=1e-9, abs=0)
    assert rise["disturbance"] == pytest.approx(0.0002, rel=1e-9, abs=0) and rise["crossings"] == 1


# records that a sweep refuses before the work folder is taken

@pytest.fixture
def unheld(monkeypatch):
    import irlpi.cli

    def held(folder):
        raise AssertionError(f"the work folder {folder} was held")

    monkeypatch.setattr(irlpi.cli, "_hold", held)


def work_with(folder, change=None, seal=False):
    """A work folder holding the committed ICGx3 record, changed and sealed again if asked."""
    record = json.loads(CASE.read_text())
    if change is not None:
        change(record)
    path = folder / "work" / "bus" / NAME / "bus.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(sealed(record) if seal else record, indent=2, sort_keys=True) + "\n")
    return folder / "work", path


def refused(capsys, work, words, *parts):
    assert main(["--work", str(work)] + words) == 1
    message = capsys.readouterr().err
    assert message.startswith("irlpi sweep: error: ")
    for part in parts:
        assert part in message
    assert not (work / "runs").exists() and not (work / "lock").exists()
    return message


def swept(work, words=SWEEP):
    with pytest.raises(AssertionError, match="was held"):
        main(["--work", str(work)] + words)


def change(key, value):
    def apply(record):
        entry = record
        *parents, last = key.split(".")
        for name in parents:
            entry = entry[name]
        entry[last] = value
    return apply


@pytest.mark.parametrize("key, value", [("bus.length_um", 400.0), ("segments", 3), ("receiver_load_inputs", 1000.0),
                                        ("aggressor_driver", "INVx1_ASAP7_75t_R")])
def test_record_edited_by_hand_is_refused(capsys, unheld, tmp_path, key, value):
    work, path = work_with(tmp_path, change(key, value))
    refused(capsys, work, SWEEP, str(path), "digest does not match its content, so the file was edited or is "
                                            "damaged")


def test_record_as_written_is_swept(unheld, tmp_path):
    work, _ = work_with(tmp_path)
    swept(work)


@pytest.mark.parametrize("key, value, refusal", [
    ("receiver_load_inputs", 1000.0, "lies outside the study's span of 1 to 32"),
    ("receiver_load_inputs", 32.1, "lies outside the study's span of 1 to 32"),
    ("receiver_load_inputs", 0.99, "lies outside the study's span of 1 to 32"),
    ("receiver_load_inputs", 32.0, None),
    ("receiver_load_inputs", 1.0, None),
    ("bus.length_um", 500.1, "lies outside the study's span of 100 to 500 um"),
    ("bus.length_um", 99.9, "lies outside the study's span of 100 to 500 um"),
    ("bus.length_um", 500.0, None),
    ("bus.width_um", 0.1, "is not one of the study's widths"),
    ("victim_driver", "INVx1_ASAP7_75t_R", "is not in domain.drivers"),
    ("victim_driver", "NOCELL", "is not a cell of the cell table"),
    ("victim_driver", "DFFHQNx1_ASAP7_75t_R", None),
    ("receiver", "INVx1_ASAP7_75t_R", "is not in domain.receivers"),
    ("aggressor_driver", "ICGx3_ASAP7_75t_R", "is not in domain.aggressor_drivers"),
    ("aggressor_driver", "INVx1_ASAP7_75t_R", None),
    ("segments", 161, "is not a whole number from 1 to 160"),
    ("segments", -3, "is not a whole number from 1 to 160"),
    ("segments", "ten", "is not a whole number from 1 to 160"),
    ("segments", 160, None),
    ("bus.wires", 7, "(so 6 aggressors) is not the study's aggressor count of 8"),
])
def test_record_outside_the_study_is_refused_naming_the_key(capsys, unheld, tmp_path, key, value, refusal):
    # sealed again, as though the digest had been made anew: the study still refuses it
    work, path = work_with(tmp_path, change(key, value), seal=True)
    if refusal is None:
        swept(work)
        return
    message = refused(capsys, work, SWEEP, f"{path}: bus record {key} {value!r} {refusal}")
    if refusal.startswith("is not in domain") or refusal.startswith("lies outside"):
        assert "study.toml" in message


def test_record_refused_without_a_bus_name_too(capsys, unheld, tmp_path):
    work, path = work_with(tmp_path, change("receiver_load_inputs", 1000.0), seal=True)
    refused(capsys, work, ["sweep", "--bus", NAME, "--skew=-100ps:200ps"], str(path), "receiver_load_inputs")


# --bus and --step

@pytest.mark.parametrize("name", ["../../other/work/bus/ICGx3", "../..", "..", ".", "a/b", "/tmp/x", ""])
def test_bus_that_is_no_folder_name_is_refused(capsys, unheld, tmp_path, name):
    work, _ = work_with(tmp_path)
    message = refused(capsys, work, ["sweep", "--bus", name, "--skew=-100ps:200ps"], f"--bus {name}: give the "
                      f"name of one bus folder in {work / 'bus'}, not a path")
    assert "irlpi bus --name" not in message


def test_bus_name_not_there_suggests_irlpi_bus(capsys, unheld, tmp_path):
    work, _ = work_with(tmp_path)
    refused(capsys, work, ["sweep", "--bus", "ICGx3", "--skew=-100ps:200ps"], "--bus ICGx3: ",
            "irlpi bus --name ICGx3 writes it")
    swept(work, ["sweep", "--bus", NAME, "--skew=-100ps:200ps"])


@pytest.mark.parametrize("step, points", [("0.001ps", "6000000"), ("2.999ps", "2002")])
def test_step_too_fine_for_the_span_is_refused_naming_step(capsys, unheld, tmp_path, step, points):
    work, _ = work_with(tmp_path)
    message = refused(capsys, work, ["sweep", "--skew=-4000ps:2000ps", "--step", step], f"--step {step}: ",
                      f"the skew list holds {points} points, more than the 2001 allowed")
    assert re.search(r"--step \S+: the skew list", message)


def test_step_of_the_last_allowed_count_is_taken(unheld, tmp_path):
    work, _ = work_with(tmp_path)
    swept(work, ["sweep", "--skew=-4000ps:2000ps", "--step", "3ps"])


def test_record_refusal_does_not_depend_on_the_step(capsys, unheld, tmp_path):
    work, path = work_with(tmp_path, change("segments", 3))
    refused(capsys, work, SWEEP + ["--step", "1ps"], str(path), "digest")


def test_missing_digest_names_the_record(tmp_path):
    record = json.loads(CASE.read_text())
    del record["digest"]
    path = tmp_path / "bus.json"
    path.write_text(json.dumps(record))
    with pytest.raises(InputError, match=re.escape(f"{path}: bus record has no digest")):
        load_record(path)
