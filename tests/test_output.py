import pytest

from irlpi.errors import SimulationError
from irlpi.spice.output import parse_points, problems

GOOD = """Circuit: * irlpi test
irlpi point 0
Warning: Model issue on line 99 :
  .model nmos_rvt bsimcmg_va type=1 version=107 bulkmod=1 igcmod=1 igbmod= ...
unrecognized parameter (version) - ignored
tin                 =  2.625000e-11
tout                =  7.500000e-11 targ= 1 trig= 2
irlpi point 1
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
tin                 =  3.000000e-11
tout                =  8.100000e-11
"""


def test_points_are_read():
    results = parse_points(GOOD, {0: ("tin", "tout"), 1: ("tin", "tout")})
    assert results[0] == {"tin": 2.625e-11, "tout": 7.5e-11}
    assert results[1]["tout"] == 8.1e-11


def test_missing_figure_fails():
    with pytest.raises(SimulationError, match="point 1: no value printed for tlast"):
        parse_points(GOOD, {0: ("tin",), 1: ("tin", "tlast")})


def test_missing_point_fails():
    with pytest.raises(SimulationError, match="point 2: ngspice never reached it"):
        parse_points(GOOD, {2: ("tin",)})


def test_garbled_value_fails():
    garbled = GOOD.replace("3.000000e-11", "3.0.0e-11")
    with pytest.raises(SimulationError, match="is not a number"):
        parse_points(garbled, {1: ("tin",)})


def test_not_a_number_fails():
    with pytest.raises(SimulationError, match="nan"):
        parse_points(GOOD.replace("3.000000e-11", "nan"), {1: ("tin",)})


def test_failed_measurement_fails():
    failed = GOOD.replace("tout                =  8.100000e-11",
                          " meas tran tout when v(qn)=0.35 fall=1 failed!")
    with pytest.raises(SimulationError, match="point 1: meas tran tout"):
        parse_points(failed, {1: ("tin",)})


def test_timestep_error_fails():
    text = GOOD + "doAnalyses: TRAN:  Timestep too small; time = 8e-11\ntran simulation(s) aborted\n"
    with pytest.raises(SimulationError, match="Timestep too small"):
        parse_points(text, {1: ("tin",)})


def test_lost_operating_point_is_a_problem():
    text = "Error: The operating point could not be simulated successfully.\n"
    assert problems(text)


def test_other_warning_is_a_problem():
    assert problems("Warning: singular matrix: check node x\n")
    assert not problems("Warning: source stepping failed\n")


def test_singular_matrix_inside_a_recovered_step_is_dropped():
    recovered = ("Note: Starting dynamic gmin stepping\n"
                 "Warning: singular matrix:  check node n.xdut.nm21#t\n"
                 "Note: Dynamic gmin stepping completed\n")
    assert not problems(recovered)
    unrecovered = ("Note: Starting dynamic gmin stepping\n"
                   "Warning: singular matrix:  check node n.xdut.nm21#t\n"
                   "Warning: Dynamic gmin stepping failed\n")
    assert problems(unrecovered) == ["Warning: singular matrix:  check node n.xdut.nm21#t"]
    outside = "Warning: singular matrix:  check node x\n"
    assert problems(outside)


def test_optional_measurement_may_fail():
    text = GOOD.replace("tout                =  8.100000e-11",
                        "Error: measure  tout  when(WHEN) : out of interval\n"
                        " meas tran tout when v(qn)=0.35 cross=last failed!")
    results = parse_points(text, {1: ("tin",)}, {1: ("tout",)})
    assert results[1] == {"tin": 3e-11}
    with pytest.raises(SimulationError, match="meas"):
        parse_points(text, {1: ("tin",)}, {1: ("tlast",)})


def test_names_match_in_any_case():
    text = "irlpi point 0\ncurrent_vclk = -1.1e-12\n"
    assert parse_points(text, {0: ("current_vCLK",)}) == {0: {"current_vCLK": -1.1e-12}}


def test_singular_matrix_before_a_recovered_step_is_dropped():
    text = ("Warning: singular matrix:  check node xdut.n_8_28\n"
            "Note: Starting dynamic gmin stepping\n"
            "Note: Dynamic gmin stepping completed\n")
    assert not problems(text)
    assert problems("Warning: singular matrix:  check node xdut.n_8_28\nNo. of Data Rows : 147\n")


def test_marker_must_carry_the_key_of_the_deck():
    text = "irlpi point 0 ab12\ntout = 1e-11\nirlpi point 1 cd34\ntout = 2e-11\n"
    assert parse_points(text, {0: ("tout",), 1: ("tout",)}, keys={0: "ab12", 1: "cd34"})[1] == {"tout": 2e-11}
    with pytest.raises(SimulationError, match="point 1: the log's marker carries key cd34, not the key ef56"):
        parse_points(text, {0: ("tout",), 1: ("tout",)}, keys={0: "ab12", 1: "ef56"})
    with pytest.raises(SimulationError, match="point 0: the log's marker carries no key"):
        parse_points("irlpi point 0\ntout = 1e-11\n", {0: ("tout",)}, keys={0: "ab12"})


def test_repeated_marker_fails():
    text = "irlpi point 0 ab12\ntout = 1e-11\nirlpi point 0 ab12\ntout = 2e-11\n"
    with pytest.raises(SimulationError, match="point 0: its marker appears twice"):
        parse_points(text, {0: ("tout",)}, keys={0: "ab12"})
