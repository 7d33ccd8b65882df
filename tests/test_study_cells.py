from pathlib import Path

import pytest

from irlpi.char.cells import load_cells, select
from irlpi.errors import InputError
from irlpi.study import check_layer, read_study

ROOT = Path(__file__).parent.parent


def write(tmp_path, text, name="study.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_project_study_reads():
    study = read_study(ROOT / "study.toml")
    assert study.layer == "M7"
    assert max(study.all_lengths_um) == 500
    assert not set(study.lengths_um) & set(study.held_out_lengths_um)


def test_held_out_value_in_training_is_refused(tmp_path):
    text = (ROOT / "study.toml").read_text().replace("lengths_um = [250, 500]", "lengths_um = [300, 500]")
    with pytest.raises(InputError, match=r"held-out values \[300.0\] are also training values"):
        read_study(write(tmp_path, text))


def test_garbled_study_is_refused(tmp_path):
    with pytest.raises(InputError, match="not valid TOML"):
        read_study(write(tmp_path, "[domain\nlayer = 'M7'\n"))


def test_missing_study_is_named(tmp_path):
    with pytest.raises(InputError, match="study domain not found"):
        read_study(tmp_path / "absent.toml")


def test_negative_length_is_refused(tmp_path):
    text = (ROOT / "study.toml").read_text().replace("lengths_um = [100, 200, 300, 400]",
                                                     "lengths_um = [100, -200]")
    with pytest.raises(InputError, match="not a positive number"):
        read_study(write(tmp_path, text))


def test_project_cell_table_reads():
    cells = load_cells()
    flop = cells["DFFHQNx3_ASAP7_75t_R"]
    assert flop.storage and flop.arcs[0].timing_type == "rising_edge"
    assert flop.output_ps_per_ff != cells["DFFHQNx1_ASAP7_75t_R"].output_ps_per_ff
    assert flop.arcs[0].rise[0].inputs == {"D": 0} and flop.arcs[0].rise[0].storage == 1
    assert len(cells["SDFHx1_ASAP7_75t_R"].arcs[0].fall) == 4


def test_unknown_cell_is_refused():
    with pytest.raises(InputError, match="unknown cell 'NOCELL'"):
        select(load_cells(), ["NOCELL"])


BASE = """
[CELL]
kind = "flip_flop"
storage = "n1"
output = "S"
output_ps_per_ff = 5.0
ff = { state = "IQ", inverse = "IQN", clocked_on = "CLK", next_state = "D" }
pins = { CLK = { direction = "input", clock = true }, D = { direction = "input" }, Q = { direction = "output" } }
sequential = { clock = "CLK", data = "D" }
side_states = { CLK = [{ D = 0 }], D = [{ CLK = 0 }] }
"""


def test_cell_table_side_state_must_be_a_level(tmp_path):
    load_cells(write(tmp_path, BASE, "cells.toml"))
    with pytest.raises(InputError, match="D = 2 is not 0 or 1"):
        load_cells(write(tmp_path, BASE.replace("CLK = [{ D = 0 }]", "CLK = [{ D = 2 }]"), "cells.toml"))


def test_cell_table_unknown_key_is_refused(tmp_path):
    with pytest.raises(InputError, match="unknown keys colour"):
        load_cells(write(tmp_path, BASE + 'colour = "red"\n', "cells.toml"))


def test_cell_table_input_without_side_states_is_refused(tmp_path):
    text = BASE.replace("side_states = { CLK = [{ D = 0 }], D = [{ CLK = 0 }] }",
                        "side_states = { CLK = [{ D = 0 }] }")
    with pytest.raises(InputError, match="no side states for D"):
        load_cells(write(tmp_path, text, "cells.toml"))


def test_cell_table_sequential_pin_must_be_an_input(tmp_path):
    with pytest.raises(InputError, match="sequential.data must be a function of the other inputs"):
        load_cells(write(tmp_path, BASE.replace('data = "D"', 'data = "Q"'), "cells.toml"))
    with pytest.raises(InputError, match="sequential.clock must name an input"):
        load_cells(write(tmp_path, BASE.replace('clock = "CLK", data', 'clock = "Q", data'), "cells.toml"))


def test_cell_table_garbled_function_is_refused(tmp_path):
    with pytest.raises(InputError, match="unbalanced parenthesis"):
        load_cells(write(tmp_path, BASE.replace('output = "S"', 'output = "(S"'), "cells.toml"))


STUDIES = Path(__file__).parent / "cases" / "study"


def test_study_spans_take_both_lists():
    study = read_study(STUDIES / "reversed.toml")
    assert study.all_lengths_um == (100, 200, 300, 400, 500)
    assert study.all_receiver_loads == (1, 2, 4, 32)


@pytest.mark.parametrize("case, message", [
    ("binary.toml", "not UTF-8 text"),
    ("table_misspelt.toml", r"unknown table \[domian\]"),
    ("key_misspelt.toml", "unknown key domain.lenghts_um"),
    ("cell_unknown.toml", "domain.drivers holds NOCELL, which is not in the cell table"),
    ("driver_combinational.toml", "domain.drivers holds INVx1_ASAP7_75t_R, which is not a sequential cell"),
])
def test_bad_study_names_its_key(case, message):
    with pytest.raises(InputError, match=rf"{case}: {message}"):
        read_study(STUDIES / case)


def test_study_that_is_a_folder_is_refused(tmp_path):
    with pytest.raises(InputError, match="cannot be read"):
        read_study(tmp_path)


def test_study_baseline_must_be_a_table(tmp_path):
    text = (ROOT / "study.toml").read_text().replace("[domain.baseline]\nwidth_um = 0.16\n", "")
    text = text.replace("miller = 2.0", "miller = 2.0\nbaseline = 0.16")
    with pytest.raises(InputError, match="domain.baseline must be a table"):
        read_study(write(tmp_path, text))


@pytest.mark.parametrize("value", ["[2000, -4000]", "[-4000]", "[-4000, 2000, 3000]", "[-4000, \"2000\"]",
                                   "[0, 0]", "-4000", "[-4000, inf]"])
def test_study_skew_span_must_be_two_finite_rising_numbers(tmp_path, value):
    text = (ROOT / "study.toml").read_text().replace("skew_ps = [-4000, 2000]", f"skew_ps = {value}")
    with pytest.raises(InputError, match="domain.skew_ps must be two finite numbers, low and high"):
        read_study(write(tmp_path, text))


def test_study_skew_span_is_read_in_ps():
    assert read_study(ROOT / "study.toml").skew_ps == (-4000.0, 2000.0)


def test_study_layer_must_be_a_kit_layer(kit):
    check_layer(read_study(ROOT / "study.toml"), kit)
    with pytest.raises(InputError, match=r"layer_unknown\.toml: domain.layer M10 is not a routing layer"):
        check_layer(read_study(STUDIES / "layer_unknown.toml"), kit)
