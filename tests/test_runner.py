import io
import re
import sys
from pathlib import Path

import pytest

from irlpi.errors import IrlpiError, SimulationError
from irlpi.spice.runner import Engine, Point, Progress, Sweep, Tally, _chunk, _deck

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


# progress

class Stream(io.StringIO):
    def __init__(self, terminal):
        super().__init__()
        self.terminal = terminal

    def isatty(self):
        return self.terminal


class Clock:
    def __init__(self):
        self.now = 1000.0

    def __call__(self):
        return self.now


def counts(text):
    return [int(done) for done in re.findall(r"(\d+)/\d+ points done", text)]


def test_log_gets_a_line_for_each_tenth_of_the_points():
    stream, clock = Stream(False), Clock()
    progress = Progress(100, 0, stream, clock)
    for done in range(4, 101, 4):
        clock.now += 1.0
        progress.update(done)
    progress.close()
    assert counts(stream.getvalue()) == [12, 20, 32, 40, 52, 60, 72, 80, 92, 100]
    assert "\r" not in stream.getvalue()


@pytest.mark.parametrize("done, written", [(9, False), (10, True)])
def test_tenth_is_reached_by_the_count_itself(done, written):
    stream = Stream(False)
    Progress(100, 0, stream, Clock()).update(done)
    assert bool(stream.getvalue()) == written


@pytest.mark.parametrize("seconds, written", [(59.999, False), (60.0, True)])
def test_log_gets_a_line_after_a_minute_without_one(seconds, written):
    stream, clock = Stream(False), Clock()
    progress = Progress(1000, 0, stream, clock)
    clock.now += seconds
    progress.update(1)
    assert counts(stream.getvalue()) == ([1] if written else [])


def test_minute_counts_from_the_last_line():
    stream, clock = Stream(False), Clock()
    progress = Progress(1000, 0, stream, clock)
    for step, done in ((30.0, 100), (59.0, 101), (1.0, 102), (60.0, 103)):
        clock.now += step
        progress.update(done)
    assert counts(stream.getvalue()) == [100, 102, 103]


def test_cached_points_count_toward_the_tenths():
    stream = Stream(False)
    progress = Progress(100, 25, stream, Clock())
    progress.update(4)
    progress.update(5)
    assert counts(stream.getvalue()) == [30]
    assert "(25 from the cache)" in stream.getvalue()


def test_terminal_line_is_rewritten_in_place():
    stream, clock = Stream(True), Clock()
    progress = Progress(12, 2, stream, clock)
    clock.now += 125.0
    progress.update(4)
    clock.now += 10.0
    progress.update(10)
    progress.close()
    first = "  6/12 points done (2 from the cache), 125 s"
    second = "  12/12 points done (2 from the cache), 135 s"
    assert stream.getvalue() == f"\r{first}\r{second}\n"


def test_shorter_terminal_line_covers_the_longer_one():
    stream, clock = Stream(True), Clock()
    progress = Progress(12, 0, stream, clock)
    clock.now += 100.0
    progress.update(4)
    clock.now = 1000.0 + 9.0
    progress.update(8)
    first, second = stream.getvalue().split("\r")[1:]
    assert len(second) == len(first) and second.rstrip().endswith(" 9 s")


def test_engine_rewrites_its_line_on_a_terminal(tmp_path, osdi, monkeypatch):
    stream = Stream(True)
    monkeypatch.setattr(sys, "stderr", stream)
    engine = Engine(tmp_path / "work", osdi, jobs=1, program=str(FAKE))
    engine.run([Sweep("fake", "* fake\n", [Point(value, f"* fake figure tout = {value}e-12", ("tout",))
                                           for value in range(10)])])
    text = stream.getvalue()
    assert text.count("\r") == 3 and text.count("\n") == 1 and text.endswith("\n")
    assert counts(text) == [4, 8, 10]


def test_engine_writes_whole_lines_to_a_log(tmp_path, osdi, monkeypatch):
    stream = Stream(False)
    monkeypatch.setattr(sys, "stderr", stream)
    engine = Engine(tmp_path / "work", osdi, jobs=1, program=str(FAKE))
    engine.run([Sweep("fake", "* fake\n", [Point(value, f"* fake figure tout = {value}e-12", ("tout",))
                                           for value in range(10)])])
    assert "\r" not in stream.getvalue() and counts(stream.getvalue()) == [4, 8, 10]


def test_interrupted_terminal_line_is_ended(tmp_path, osdi, monkeypatch):
    stream = Stream(True)
    monkeypatch.setattr(sys, "stderr", stream)
    engine = Engine(tmp_path / "work", osdi, jobs=1, program=str(FAKE))
    points = [Point(value, f"* fake figure tout = {value}e-12", ("tout",)) for value in range(4)]
    points.append(Point(4, "* nothing", ("tout",)))
    with pytest.raises(SimulationError):
        engine.run([Sweep("fake", "* fake\n", points)])
    assert stream.getvalue().endswith("\n")


# counts of each run

def test_run_counts_its_own_points(tmp_path, osdi):
    engine = Engine(tmp_path / "work", osdi, jobs=2, program=str(FAKE), progress=False)
    assert engine.run([fake_sweep()]) == Tally(2, 0)
    assert engine.run([fake_sweep()]) == Tally(0, 2)
    third = Sweep("fake", "* fake\n", [Point(value, f"* fake figure tout = {value}e-11", ("tout",))
                                       for value in (1, 2, 3)])
    assert engine.run([third]) == Tally(1, 2)
    assert (engine.runs, engine.cached) == (3, 4)


def test_progress_and_closing_line_agree_on_the_cache(tmp_path, osdi, monkeypatch):
    # the runs before the case sweeps (receiver load, auto step) come from the cache, the sweep points do not
    from irlpi.sweep.run import SweepRun, run_line

    stream = Stream(False)
    monkeypatch.setattr(sys, "stderr", stream)
    engine = Engine(tmp_path / "work", osdi, jobs=1, program=str(FAKE))
    engine.run([fake_sweep("* fake other\n")])
    stream.seek(0)
    stream.truncate()
    engine.run([fake_sweep("* fake other\n")])
    points = engine.run([fake_sweep()])
    assert re.fullmatch(r"  2/2 points done \(0 from the cache\), \d+ s\n", stream.getvalue())
    line = run_line(SweepRun("sweep-tt-x", [], engine, points))
    assert "2 sweep points simulated and 0 read from the cache, 2 other runs simulated and 2 read" in line
