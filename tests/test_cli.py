import re
from pathlib import Path


import pytest

import irlpi.project
from irlpi.bus.options import aggressor_indices
from irlpi.cli import main, parser
from irlpi.errors import IrlpiError

ROOT = Path(__file__).parent.parent
STUDIES = Path(__file__).parent / "cases" / "study"
BUS = ["bus", "--driver", "DFFHQNx1_ASAP7_75t_R", "--length", "300um"]
CELL = ["--cells", "DFFHQNx1_ASAP7_75t_R"]


def refused(capsys, words, *parts):
    """Run irlpi to its refusal and return the message, which must hold every part."""
    assert main(words) == 1
    message = capsys.readouterr().err
    command = words[2] if words[0] == "--work" else words[0]
    assert message.startswith(f"irlpi {command}: error: ")
    for part in parts:
        assert part in message
    return message


@pytest.fixture(autouse=True)
def unheld(monkeypatch):
    # every refusal must come before the work folder is held or written
    import irlpi.cli

    def held(folder):
        raise AssertionError(f"the work folder {folder} was held before the refusal")

    monkeypatch.setattr(irlpi.cli, "_hold", held)


# bus options against the study domain

@pytest.mark.parametrize("study", [ROOT / "study.toml", STUDIES / "reversed.toml"])
def test_length_outside_the_study_is_refused(capsys, study):
    words = ["bus", "--driver", "DFFHQNx1_ASAP7_75t_R", "--study", str(study), "--length"]
    refused(capsys, words + ["300m"], "--length 300m", "100 to 500 um", study.name, "held_out.lengths_um")
    refused(capsys, words + ["99.9um"], "--length 99.9um")
    refused(capsys, words + ["500.1um"], "--length 500.1um")
    refused(capsys, words + ["100um", "--layer", "M5"], "--layer M5")
    refused(capsys, words + ["500um", "--layer", "M5"], "--layer M5")


@pytest.mark.parametrize("study", [ROOT / "study.toml", STUDIES / "reversed.toml"])
def test_receiver_load_outside_the_study_is_refused(capsys, study):
    words = BUS + ["--study", str(study), "--receiver-load"]
    refused(capsys, words + ["0.99"], "--receiver-load 0.99", "1 to 32", "domain.receiver_loads", study.name)
    refused(capsys, words + ["32.1"], "--receiver-load 32.1")
    refused(capsys, words + ["1", "--layer", "M5"], "--layer M5")
    refused(capsys, words + ["32", "--layer", "M5"], "--layer M5")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_receiver_load_must_be_finite(capsys, value):
    refused(capsys, BUS + [f"--receiver-load={value}"], f"--receiver-load {value}", "finite")


@pytest.mark.parametrize("name", ["../../../x", "/tmp/x", "a/b", "..", ".", ""])
def test_bus_name_must_be_one_folder_name(capsys, name):
    refused(capsys, BUS + ["--name", name], f"--name {name}", "one plain folder name")


@pytest.mark.parametrize("option, cell, key, allowed", [
    ("--driver", "INVx1_ASAP7_75t_R", "domain.drivers", "ICGx3_ASAP7_75t_R"),
    ("--receiver", "DFFHQNx1_ASAP7_75t_R", "domain.receivers", "INVx2_ASAP7_75t_R"),
    ("--aggressor-driver", "ICGx3_ASAP7_75t_R", "domain.aggressor_drivers", "INVx1_ASAP7_75t_R"),
])
def test_cell_outside_the_study_is_refused(capsys, option, cell, key, allowed):
    words = ["bus", "--length", "300um"] + ([] if option == "--driver" else ["--driver", "DFFHQNx1_ASAP7_75t_R"])
    refused(capsys, words + [option, cell], f"{option} {cell}", key, "study.toml", allowed)


def test_layer_other_than_the_study_is_refused(capsys):
    refused(capsys, BUS + ["--layer", "M5"], "--layer M5", "domain.layer", "study.toml")


def test_segment_count_must_be_positive(capsys):
    refused(capsys, BUS + ["--segments", "0"], "--segments 0")


def test_odd_aggressor_count_is_refused(capsys):
    refused(capsys, BUS + ["--aggressors", "7"], "--aggressors 7")
    refused(capsys, BUS + ["--aggressors", "10"], "--aggressors 10")


# active aggressors

def test_aggressor_indices_of_the_bus():
    assert aggressor_indices(8, [0, 3, 5, 8]) == (0, 3, 5, 8)
    assert aggressor_indices(2, [2, 0]) == (2, 0)


@pytest.mark.parametrize("active, value", [([99], "99"), ([9], "9"), ([-5], "-5"), ([-1], "-1"), ([4], "4"),
                                           ([3, 3], "3")])
def test_aggressor_index_that_is_no_aggressor_is_refused(active, value):
    with pytest.raises(IrlpiError, match=f"--active {value}"):
        aggressor_indices(8, active)


def test_active_aggressors_are_refused_by_the_quiet_bus(capsys):
    refused(capsys, BUS + ["--active", "99", "-5", "4"], "--active 99")
    message = refused(capsys, BUS + ["--active", "3", "5"], "--active", "held still")
    assert "--active 3" not in message


# corners, workers and folders

@pytest.mark.parametrize("command", [["char"] + CELL, BUS, ["check", "constraints"] + CELL])
@pytest.mark.parametrize("corner, reason", [("ff", "not built"), ("ss", "not built"), ("xx", "unknown corner")])
def test_corner_not_built_is_refused(capsys, command, corner, reason):
    refused(capsys, command + ["--corner", corner], f"--corner {corner}", reason)


@pytest.mark.parametrize("command", [["char"] + CELL, BUS, ["check", "constraints"] + CELL])
@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_jobs_must_be_positive(capsys, command, jobs):
    refused(capsys, command + ["--jobs", jobs], f"--jobs {jobs}")


@pytest.mark.parametrize("command", [["char"] + CELL, BUS, ["check", "constraints"] + CELL])
def test_work_that_is_a_file_is_refused(capsys, tmp_path, command):
    (tmp_path / "file").write_text("")
    refused(capsys, command + ["--work", str(tmp_path / "file")], "--work", "is a file")
    refused(capsys, ["--work", str(tmp_path / "file" / "below")] + command, "--work", "is a file")


@pytest.mark.parametrize("command", [["char"] + CELL, ["check", "constraints"] + CELL])
def test_lib_that_is_a_file_is_refused(capsys, tmp_path, command):
    (tmp_path / "file").write_text("")
    refused(capsys, command + ["--lib", str(tmp_path / "file")], "--lib")


def test_checked_library_must_be_there(capsys, tmp_path):
    refused(capsys, ["check", "constraints"] + CELL + ["--lib", str(tmp_path)], "--lib", "no library",
            "DFFHQNx1_ASAP7_75t_R")


def test_unknown_cell_is_refused(capsys):
    refused(capsys, ["char", "--cells", "NOCELL"], "unknown cell 'NOCELL'")
    refused(capsys, ["check", "constraints", "--cells", "NOCELL"], "unknown cell 'NOCELL'")


def test_work_goes_before_or_after_the_command(capsys):
    assert parser().parse_args(["--work", "top", "char", "--all"]).work == "top"
    assert parser().parse_args(["char", "--all", "--work", "below"]).work == "below"
    assert parser().parse_args(["check", "constraints", "--all", "--work", "below"]).work == "below"
    assert parser().parse_args(["check", "--work", "middle", "constraints", "--all"]).work == "middle"
    assert parser().parse_args(["bus", "--driver", "D", "--length", "1um"]).work == "build/irlpi"
    for command in (["char"], ["bus"], ["check", "constraints"]):
        with pytest.raises(SystemExit):
            main(command + ["--help"])
        assert "--work" in capsys.readouterr().out


# study files

@pytest.mark.parametrize("case, parts", [
    ("binary.toml", ["not UTF-8"]),
    ("table_misspelt.toml", ["unknown table [domian]"]),
    ("key_misspelt.toml", ["unknown key domain.lenghts_um"]),
    ("cell_unknown.toml", ["domain.drivers", "NOCELL", "cell table"]),
    ("driver_combinational.toml", ["domain.drivers", "INVx1_ASAP7_75t_R", "not a sequential cell"]),
    ("layer_unknown.toml", ["domain.layer M10", "routing layer"]),
])
@pytest.mark.parametrize("command", [["char"] + CELL, BUS])
def test_bad_study_is_refused(capsys, case, parts, command):
    refused(capsys, command + ["--study", str(STUDIES / case)], case, *parts)


# project-root defaults from another folder

@pytest.fixture
def elsewhere(tmp_path, monkeypatch):
    # a kit that is not there is the first refusal after every default has been found
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nopdk"))
    return tmp_path


def test_defaults_are_found_from_another_folder(capsys, elsewhere):
    refused(capsys, BUS[:-1] + ["300m"], str(ROOT / "study.toml"))
    refused(capsys, ["char"] + CELL, "$PDK_ROOT names no folder")
    refused(capsys, ["check", "constraints"] + CELL, "$PDK_ROOT names no folder")


def test_relative_paths_stay_relative_to_the_current_folder(capsys, elsewhere):
    refused(capsys, BUS + ["--study", "study.toml"], "study.toml: study domain not found")
    refused(capsys, ["check", "constraints"] + CELL + ["--lib", "lib"], "--lib lib is not a folder")


def test_missing_default_names_the_option(capsys, elsewhere, monkeypatch):
    monkeypatch.setattr(irlpi.project, "ROOT", elsewhere)
    refused(capsys, BUS, "installed outside its project folder", "--study")
    (elsewhere / "pyproject.toml").write_text("")
    refused(capsys, BUS, "no file study.toml", "--study")
    refused(capsys, ["check", "constraints"] + CELL, "no folder lib", "--lib")


@pytest.mark.parametrize("option, value", [("--width", "0.288um"), ("--width", "0.1um"),
                                           ("--keep-pitch-of", "0.544um")])
def test_width_outside_the_study_is_refused(capsys, option, value):
    refused(capsys, BUS + [option, value], f"{option} {value}", "domain.widths_um", "study.toml")


@pytest.mark.parametrize("option", ["--length", "--width", "--spacing", "--keep-pitch-of"])
def test_size_without_a_unit_names_its_option(capsys, option):
    words = ["bus", "--driver", "DFFHQNx1_ASAP7_75t_R"] + ([] if option == "--length" else ["--length", "300um"])
    refused(capsys, words + [option, "5"], f"{option}: '5' is not a quantity")


@pytest.mark.parametrize("extra, part", [
    (["--context", "M6/M10"], "--context M6/M10"),
    (["--spacing", "0.031um"], "--spacing: M7 spacing 0.031 um"),
    (["--width", "0.16um", "--spacing", "0.071um"], "--spacing: M7 spacing 0.071 um"),
    (["--width", "0.16um", "--keep-pitch-of", "0.032um"], "--keep-pitch-of: M7 spacing"),
])
def test_kit_refusal_comes_before_the_work_folder(capsys, extra, part):
    refused(capsys, BUS + extra, part)


# limits by count, each refused before the work folder is taken

def reaches_the_hold(words):
    """Run irlpi until it would take the work folder, which shows that every option passed."""
    with pytest.raises(AssertionError, match="was held before the refusal"):
        main(words)


@pytest.mark.parametrize("segments", ["161", "100000000"])
def test_segment_count_past_the_refinement_is_refused(capsys, tmp_path, segments):
    work = tmp_path / "work"
    refused(capsys, BUS + ["--segments", segments, "--work", str(work)], f"--segments {segments}",
            "from 1 to 160")
    assert not work.exists()


@pytest.mark.parametrize("segments", ["1", "160"])
def test_segment_count_up_to_the_refinement_is_taken(tmp_path, segments):
    reaches_the_hold(BUS + ["--segments", segments, "--work", str(tmp_path / "work")])


@pytest.mark.parametrize("aggressors", ["0", "2", "6"])
def test_aggressor_count_other_than_the_study_is_refused(capsys, tmp_path, aggressors):
    work = tmp_path / "work"
    refused(capsys, BUS + ["--aggressors", aggressors, "--work", str(work)], f"--aggressors {aggressors}",
            "aggressor count of 8", "domain.aggressors", "study.toml")
    assert not work.exists()


def test_aggressor_count_of_the_study_is_taken(tmp_path):
    reaches_the_hold(BUS + ["--aggressors", "8", "--work", str(tmp_path / "work")])


@pytest.mark.parametrize("command", [["char"], ["check", "constraints"], ["check", "currents"],
                                     ["check", "driver"], ["check", "leakage"]])
def test_cell_named_twice_is_refused(capsys, tmp_path, command):
    work = tmp_path / "work"
    twice = ["--cells", "INVx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
    refused(capsys, command + twice + ["--work", str(work)], "--cells names INVx1_ASAP7_75t_R more than once")
    assert not work.exists()


def test_cells_named_once_each_are_taken(tmp_path):
    reaches_the_hold(["char", "--cells", "INVx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "--work",
                      str(tmp_path / "work")])


# libraries are read whole before any run

SETUP_ROW = '"10.1959, 8.76727'


def garbled_library(folder, old, new):
    """A copy of the committed DFFHQNx1 library with one value replaced, and the line of its attribute."""
    written = ROOT / "lib" / "tt" / "DFFHQNx1_ASAP7_75t_R.lib"
    text = written.read_text()
    assert text.count(old) == 1
    path = folder / "lib" / "tt" / written.name
    path.parent.mkdir(parents=True)
    path.write_text(text.replace(old, new))
    start = text.index(old)
    line = text[:text.rindex("\n", 0, text.rindex("values", 0, start)) + 1].count("\n") + 1
    return path, line


@pytest.mark.parametrize("value", ["abc", "nan"])
def test_library_with_a_garbled_setup_value_is_refused_before_any_run(capsys, tmp_path, value):
    path, line = garbled_library(tmp_path, SETUP_ROW, f'"{value}, 8.76727')
    work = tmp_path / "work"
    refused(capsys, ["check", "constraints"] + CELL + ["--lib", str(tmp_path / "lib"), "--work", str(work)],
            f"{path}:{line}: values of rise_constraint (constraint_7x7) holds '{value}', not a number")
    assert not work.exists()


def test_library_read_whole_is_taken(tmp_path):
    garbled_library(tmp_path, SETUP_ROW, SETUP_ROW)
    reaches_the_hold(["check", "constraints"] + CELL + ["--lib", str(tmp_path / "lib"), "--work",
                                                        str(tmp_path / "work")])


def inverter_library(folder, pattern, replacement, name="INVx1_ASAP7_75t_R"):
    """A library folder holding the committed INVx1 library under name, with the first group of pattern's
    first match replaced."""
    text = (ROOT / "lib" / "tt" / "INVx1_ASAP7_75t_R.lib").read_text()
    found = re.search(pattern, text)
    lib = folder / "lib" / "tt"
    lib.mkdir(parents=True)
    lib.joinpath(f"{name}.lib").write_text(text[:found.start(1)] + replacement + text[found.end(1):])
    return folder / "lib"


def test_check_driver_refuses_a_garbled_library_before_the_work_folder(capsys, tmp_path):
    lib = inverter_library(tmp_path, r"values \(\\?\s*\"([-0-9.e]+)", "nan")
    work = tmp_path / "work"
    refused(capsys, ["check", "driver", "--lib", str(lib), "--cells", "INVx1_ASAP7_75t_R", "--work", str(work)],
            "INVx1_ASAP7_75t_R.lib")
    assert not work.exists()


@pytest.mark.parametrize("pattern, replacement, part", [
    (r'when : "!A" ;\s*value : ([-0-9.e+]+) ;', "abc", "holds 'abc'"),
    (r"cell_leakage_power : ([-0-9.e+]+) ;", "abc", "holds 'abc'"),
    (r'when : "(A)" ;', "!A", "2 leakage_power groups")])
def test_check_leakage_refuses_garbled_leakage_before_the_work_folder(capsys, tmp_path, pattern, replacement, part):
    lib = inverter_library(tmp_path, pattern, replacement)
    work = tmp_path / "work"
    refused(capsys, ["check", "leakage", "--lib", str(lib), "--work", str(work)], "INVx1_ASAP7_75t_R.lib", part)
    assert not work.exists()


def test_check_leakage_refuses_a_library_of_no_table_cell(capsys, tmp_path):
    lib = inverter_library(tmp_path, r"(cell_leakage_power)", "cell_leakage_power", name="NOCELL")
    work = tmp_path / "work"
    refused(capsys, ["check", "leakage", "--lib", str(lib), "--work", str(work)], "unknown cell 'NOCELL'")
    assert not work.exists()


@pytest.mark.parametrize("command", [["reduce"], ["check", "pi-ceff"]])
def test_a_garbled_record_is_refused_before_the_work_folder(capsys, tmp_path, command):
    record = tmp_path / "bus.json"
    record.write_text('{"run": "bus-tt-20261221T000000Z", "bus": ')
    work = tmp_path / "work"
    refused(capsys, command + ["--record", str(record), "--work", str(work)], "cannot be read as a bus record")
    assert not work.exists()
