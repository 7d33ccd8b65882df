import json
import math
import shutil
from pathlib import Path

import pytest

from irlpi.spice.cache import Cache, CacheError, file_digest, included_files, point_key
from irlpi.spice.runner import Engine, Point, Sweep

FAKE = Path(__file__).parent / "cases" / "engine" / "ngspice"

DECK = """* rc for the cache test
.include "{include}"
v1 in 0 pwl(0 0 10p 0 20p 1)
r1 in out 1k
c1 out 0 'cap'
"""

BLOCK = """reset
tran 0.1p 100p 0 1p
meas tran tout when v(out)=0.5 rise=1
"""


def sweep(include):
    return Sweep("rc", DECK.format(include=include), [Point(1, BLOCK, ("tout",))])


def test_one_changed_byte_misses_the_cache(kit, tmp_path):
    include = tmp_path / "parameters.sp"
    include.write_text(".param cap=10f\n")
    engine = Engine(tmp_path / "work", kit.osdi, jobs=1, progress=False)

    first = sweep(include)
    engine.run([first])
    assert engine.runs == 1 and engine.cached == 0

    again = sweep(include)
    engine.run([again])
    assert engine.cached == 1 and engine.runs == 1
    assert again.results[0] == first.results[0]

    # same length, same path, one byte different
    include.write_text(".param cap=20f\n")
    changed = sweep(include)
    engine.run([changed])
    assert engine.runs == 2
    assert changed.results[0]["tout"] > first.results[0]["tout"]


def test_key_follows_value_version_and_contents(tmp_path):
    include = tmp_path / "a.sp"
    include.write_text("x")
    deck = f'.include "{include}"\n'
    digests = {str(include): file_digest(include)}
    base = point_key(deck, 1.0, "ngspice-45", digests, "osdi")
    assert base == point_key(deck, 1.0, "ngspice-45", digests, "osdi")
    assert base != point_key(deck, 2.0, "ngspice-45", digests, "osdi")
    assert base != point_key(deck, 1.0, "ngspice-44", digests, "osdi")
    assert base != point_key(deck + " ", 1.0, "ngspice-45", digests, "osdi")
    assert base != point_key(deck, 1.0, "ngspice-45", digests, "other osdi")
    include.write_text("y")
    assert base != point_key(deck, 1.0, "ngspice-45", {str(include): file_digest(include)}, "osdi")


def test_key_does_not_follow_where_the_includes_lie(tmp_path):
    keys = []
    for folder in (tmp_path / "one", tmp_path / "two" / "deeper"):
        folder.mkdir(parents=True)
        include = folder / "cell.sp"
        include.write_text(".subckt inv a y\n.ends\n")
        deck = f'* inverter\n.include "{include}"\n.lib {include} tt\n'
        keys.append(point_key(deck, 1.0, "ngspice-45", {str(include): file_digest(include)}, "osdi"))
    assert keys[0] == keys[1]


def test_includes_are_found():
    text = '.include "/a/b.sp"\n.INC c.pm\n* .include d.sp\n.lib "e.lib" tt\n'
    assert [str(path) for path in included_files(text)] == ["/a/b.sp", "c.pm", "e.lib"]


KEY = "ab" * 32


def written(tmp_path):
    cache = Cache(tmp_path)
    cache.put(KEY, 1.5, {"tout": 7.5e-11, "tin": 2.5e-11}, note="rc 1.5")
    return cache, cache.path(KEY)


def edit(path, change):
    entry = json.loads(path.read_text())
    change(entry)
    path.write_text(json.dumps(entry))


def test_entry_is_read_back(tmp_path):
    cache, _ = written(tmp_path)
    assert cache.get(KEY, 1.5) == {"tout": 7.5e-11, "tin": 2.5e-11}
    assert cache.get("cd" * 32, 1.5) is None


DAMAGE = {
    "not a number": (lambda path: edit(path, lambda entry: entry["figures"].update(tout=math.nan)), "not finite"),
    "infinite": (lambda path: edit(path, lambda entry: entry["figures"].update(tout=math.inf)), "not finite"),
    "shifted 100 ps": (lambda path: edit(path, lambda entry: entry["figures"].update(tout=1.75e-10)), "digest"),
    "figure dropped": (lambda path: edit(path, lambda entry: entry["figures"].pop("tin")), "digest"),
    "empty array": (lambda path: path.write_text("[]"), "JSON array, not an object"),
    "figures an array": (lambda path: edit(path, lambda entry: entry.update(figures=[])), "JSON array"),
    "string figure": (lambda path: edit(path, lambda entry: entry["figures"].update(tout="7.5e-11")), "not a number"),
    "integer figure": (lambda path: edit(path, lambda entry: entry["figures"].update(tout=0)), "not a number"),
    "boolean figure": (lambda path: edit(path, lambda entry: entry["figures"].update(tout=True)), "not a number"),
    "truncated": (lambda path: path.write_text(path.read_text()[:40]), "not valid JSON"),
    "no digest": (lambda path: edit(path, lambda entry: entry.pop("digest")), "has no digest"),
    "other key": (lambda path: edit(path, lambda entry: entry.update(key="cd" * 32)), "belongs to key"),
    "other value": (lambda path: edit(path, lambda entry: entry.update(value="2.5")), "belongs to point value"),
    "not text": (lambda path: path.write_bytes(b"\xff\xfe{"), "cannot be read"),
}


@pytest.mark.parametrize("damage", DAMAGE)
def test_damaged_entry_fails_naming_the_file(tmp_path, damage):
    cache, path = written(tmp_path)
    change, problem = DAMAGE[damage]
    change(path)
    with pytest.raises(CacheError, match=problem) as failed:
        cache.get(KEY, 1.5)
    assert str(path) in str(failed.value) and "remove the file" in str(failed.value)


def test_entry_of_another_point_fails(tmp_path):
    cache, path = written(tmp_path)
    with pytest.raises(CacheError, match="belongs to point value 1.5, not 2.5"):
        cache.get(KEY, 2.5)
    moved = cache.path("cd" * 32)
    moved.parent.mkdir()
    path.rename(moved)
    with pytest.raises(CacheError, match=f"belongs to key '{KEY}'"):
        cache.get("cd" * 32, 1.5)


def test_non_finite_figure_is_not_written(tmp_path):
    cache = Cache(tmp_path)
    with pytest.raises(CacheError, match="not written"):
        cache.put(KEY, 1.5, {"tout": math.nan})
    assert not cache.path(KEY).exists()


def fake_sweep(include):
    points = [Point(value, f"* fake figure tout = {value}e-11", ("tout",)) for value in (1, 2, 3)]
    return Sweep("moved", f'* moved\n.include "{include}"\n', points)


def test_moved_work_folder_finds_every_point(tmp_path):
    osdi = tmp_path / "bsimcmg.osdi"
    osdi.write_text("fake")
    first = tmp_path / "first"
    (first / "run").mkdir(parents=True)
    (first / "run" / "cell.sp").write_text(".subckt inv a y\n.ends\n")
    engine = Engine(first, osdi, jobs=2, program=str(FAKE), progress=False)
    engine.run([fake_sweep(first / "run" / "cell.sp")])
    assert engine.runs == 3

    second = tmp_path / "elsewhere" / "second"
    shutil.copytree(first, second)
    engine = Engine(second, osdi, jobs=2, program=str(FAKE), progress=False)
    sweep = fake_sweep(second / "run" / "cell.sp")
    engine.run([sweep])
    assert engine.runs == 0 and engine.cached == 3
    assert [sweep.results[index]["tout"] for index in range(3)] == [1e-11, 2e-11, 3e-11]


def test_damaged_entry_stops_the_run_before_any_simulation(tmp_path):
    osdi = tmp_path / "bsimcmg.osdi"
    osdi.write_text("fake")
    include = tmp_path / "cell.sp"
    include.write_text("* cell\n")
    engine = Engine(tmp_path / "work", osdi, jobs=1, program=str(FAKE), progress=False)
    engine.run([fake_sweep(include)])
    entry = next((tmp_path / "work" / "cache").glob("*/*.json"))
    entry.write_text(entry.read_text().replace("e-11", "e-10"))

    engine = Engine(tmp_path / "work", osdi, jobs=1, program=str(FAKE), progress=False)
    with pytest.raises(CacheError, match=str(entry)):
        engine.run([fake_sweep(include)])
    assert engine.runs == 0
