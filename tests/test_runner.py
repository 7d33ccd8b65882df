from pathlib import Path

import pytest

from irlpi.errors import IrlpiError, SimulationError
from irlpi.spice.runner import Engine, Point, Sweep, _chunk, _deck

FAKE = Path(__file__).parent / "cases" / "engine" / "ngspice"


def test_chunks_cover_every_worker():
    sweep = Sweep("s", "", [Point(number, "", ()) for number in range(9)])
    pending = [(number, f"key{number}") for number in range(9)]
    chunks = _chunk(sweep, pending, 4)
    assert len(chunks) >= 4
    assert sorted(index for _, members in chunks for index, _ in members) == list(range(9))
    assert max(len(members) for _, members in chunks) <= 4


def test_long_sweeps_are_cut_into_small_chunks():
    sweep = Sweep("s", "", [Point(number, "", ()) for number in range(100)])
    chunks = _chunk(sweep, [(number, "") for number in range(100)], 2)
    assert all(len(members) <= 4 for _, members in chunks)


def test_deck_drops_each_plot():
    sweep = Sweep("s", "* title\nr1 a 0 1", [Point(0, "tran 1p 2p", ("x",)), Point(1, "tran 1p 3p", ("x",))],
                  save=("v(a)",))
    text = _deck(sweep, [(0, "k0"), (1, "k1")])
    assert text.count("destroy all") == 2
    assert text.index("save v(a)") < text.index('echo "irlpi point 0 k0"') < text.index('echo "irlpi point 1 k1"')


def test_failed_run_is_kept_and_raises(kit, tmp_path):
    engine = Engine(tmp_path / "work", kit.osdi, jobs=1, progress=False)
    broken = Sweep("broken", "* broken deck\nr1 a 0 1k\nv1 a 0 1\n",
                   [Point(0, "op\nmeas op vx find v(nowhere)\n", ("vx",))])
    with pytest.raises(SimulationError, match="deck and log in"):
        engine.run([broken])
    assert 0 not in broken.results
    kept = list((tmp_path / "work" / "failed").glob("broken_*"))
    assert sorted(path.suffix for path in kept) == [".log", ".sp"]


def fake_sweep(circuit="* fake\n"):
    return Sweep("fake", circuit, [Point(value, f"* fake figure tout = {value}e-11", ("tout",)) for value in (1, 2)])


@pytest.fixture
def osdi(tmp_path):
    path = tmp_path / "bsimcmg.osdi"
    path.write_text("fake")
    return path


def test_points_are_read_and_cached(tmp_path, osdi):
    engine = Engine(tmp_path / "work", osdi, jobs=2, program=str(FAKE), progress=False)
    sweep = fake_sweep()
    engine.run([sweep])
    assert sweep.results == {0: {"tout": 1e-11}, 1: {"tout": 2e-11}}
    assert engine.runs == 2 and len(list((tmp_path / "work" / "cache").glob("*/*.json"))) == 2


def test_log_of_another_deck_is_refused(tmp_path, osdi):
    engine = Engine(tmp_path / "work", osdi, jobs=1, program=str(FAKE), progress=False)
    sweep = fake_sweep("* fake\n* fake foreign\n")
    with pytest.raises(SimulationError, match="not the key .* of the deck that was run"):
        engine.run([sweep])
    assert not sweep.results
    assert not list((tmp_path / "work" / "cache").glob("*/*.json"))


@pytest.mark.parametrize("jobs", [0, -1])
def test_fewer_than_one_job_is_refused(tmp_path, osdi, jobs):
    with pytest.raises(IrlpiError, match=f"--jobs must be at least 1, not {jobs}"):
        Engine(tmp_path / "work", osdi, jobs=jobs, program=str(FAKE), progress=False)


def test_relative_include_is_refused(tmp_path, osdi):
    engine = Engine(tmp_path / "work", osdi, jobs=1, program=str(FAKE), progress=False)
    with pytest.raises(IrlpiError, match="relative path"):
        engine.run([fake_sweep('* fake\n.include "cell.sp"\n')])


def state_sweep(lines):
    circuit = "* fake\n" + "".join(f"* fake node {line}\n" for line in lines)
    return Sweep("state", circuit, [Point(0, "* fake figure vend = 0.7", ("vend",), state=True)])


def test_state_point_gives_every_node_voltage(tmp_path, osdi):
    engine = Engine(tmp_path / "work", osdi, jobs=1, program=str(FAKE), progress=False)
    sweep = state_sweep([".ic v(xdut.n_m18_d) = 0.825898", ".ic v(xdut.x_pm_cell%12.8) = -0.0337867"])
    engine.run([sweep])
    assert sweep.results[0] == {"vend": 0.7, "v(xdut.n_m18_d)": 0.825898, "v(xdut.x_pm_cell%12.8)": -0.0337867}
    assert "wrnodev state0.ic" in _deck(sweep, [(0, "k")])
    # the same block without the node voltages is another point
    plain = Sweep("state", sweep.circuit, [Point(0, "* fake figure vend = 0.7", ("vend",))])
    engine.run([plain])
    assert plain.results[0] == {"vend": 0.7} and engine.runs == 2


@pytest.mark.parametrize("lines, extra, message", [
    ([".ic v(a) = 0.7", ".ic v(b) = fast"], "", "b = fast is not a number"),
    ([".ic v(a) = 0.7", "nodeset v(b) = 0.1"], "", "unreadable node voltage line 'nodeset"),
    ([], "", "wrote no node voltages"),
    ([".ic v(a) = 0.7"], "* fake nostate\n", "wrote no node voltages"),
])
def test_missing_or_garbled_node_voltages_fail(tmp_path, osdi, lines, extra, message):
    engine = Engine(tmp_path / "work", osdi, jobs=1, program=str(FAKE), progress=False)
    sweep = state_sweep(lines)
    sweep.circuit += extra
    with pytest.raises(SimulationError, match=message):
        engine.run([sweep])
    assert not list((tmp_path / "work" / "cache").glob("*/*.json"))
