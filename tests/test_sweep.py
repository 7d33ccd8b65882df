import json
import re
from pathlib import Path

import pytest

from irlpi.bus.deck import CLOCK_SLEW, crossing_share, ramp
from irlpi.bus.record import sealed
from irlpi.char.circuit import START
from irlpi.cli import main
from irlpi.errors import InputError, IrlpiError, SimulationError
from irlpi.spice.cache import CacheError, file_digest, point_key
from irlpi.spice.runner import Engine, Point, Sweep
from irlpi.sweep.run import Case, case_rows, case_sweep, lead_for, read_bus_record, rebuilt_bus

VICTIM = "DFFHQNx1_ASAP7_75t_R"

FAKE = Path(__file__).parent / "cases" / "engine" / "ngspice"


def parameters(block):
    return dict(re.findall(r"^alterparam (\w+)=(\S+)$", block, flags=re.M))


def seconds(text):
    assert text.endswith("p")
    return float(text[:-1]) * 1e-12


# points of a case

def test_skew_moves_the_aggressors_and_never_the_victim_clock(run, bus, corner):
    skews = (-200e-12, 0.0, 300e-12)
    sweep = case_sweep(run, bus, 20, Case("same", "rise"), skews, lead_for(corner, skews[0]), "sweep-tt-x bus")
    clocks = [{name: value for name, value in parameters(point.block).items() if name.endswith("_CLK")}
              for point in sweep.points]
    assert len(clocks[0]) == 4 and all(clock == clocks[0] for clock in clocks)

    # hand calculation: both ramps are straight, so each crosses its threshold at its share of the ramp
    header = corner.header
    for skew, point in zip(skews, sweep.points[2:]):
        values = parameters(point.block)
        clock = seconds(values["start_CLK"]) + seconds(values["ramp_CLK"]) * crossing_share(header, "rise")
        aggressor = seconds(values["start_AGG"]) + seconds(values["ramp_AGG"]) * crossing_share(header, "fall")
        assert aggressor - clock == pytest.approx(skew, abs=1e-16)
        assert (values["from_AGG"], values["to_AGG"]) == ("1", "0")


@pytest.mark.parametrize("direction, edge, start", [("same", "rise", "1"), ("same", "fall", "0"),
                                                    ("opposite", "rise", "0"), ("opposite", "fall", "1")])
def test_quiet_and_settled_hold_the_aggressors_at_each_end(run, bus, corner, direction, edge, start):
    sweep = case_sweep(run, bus, 20, Case(direction, edge), (0.0, 1e-10), 0.0, "sweep-tt-x bus")
    quiet, settled, first = (parameters(point.block) for point in sweep.points[:3])
    assert quiet["from_AGG"] == quiet["to_AGG"] == start
    assert settled["from_AGG"] == settled["to_AGG"] == str(1 - int(start))
    assert first["from_AGG"] == start and first["to_AGG"] == str(1 - int(start))
    assert [point.value[1] for point in sweep.points] == ["quiet", "settled", 0.0, 100.0]


@pytest.mark.parametrize("edge, start", [("rise", "1"), ("fall", "0")])
def test_held_aggressors_sit_at_the_starting_level_in_every_run(run, bus, edge, start):
    sweep = case_sweep(run, bus, 20, Case("same", edge, (3, 5)), (0.0, 1e-10), 0.0, "sweep-tt-x bus")
    ramps = re.findall(r"^vagg(\d) a\d 0 pwl", sweep.circuit, flags=re.M)
    held = re.findall(r"^vagg(\d) a\d 0 '[\d.]+\*hold_AGG'$", sweep.circuit, flags=re.M)
    assert ramps == ["3", "5"]
    assert held == ["0", "1", "2", "6", "7", "8"]
    # the settled run moves the switching pair to its final level, never the held wires
    quiet, settled, first = (parameters(point.block) for point in sweep.points[:3])
    assert quiet["hold_AGG"] == settled["hold_AGG"] == first["hold_AGG"] == start
    assert settled["from_AGG"] == str(1 - int(start))
    assert Case("same", edge, (3, 5)).name == f"same_{edge}_active_3_5"


def test_every_aggressor_switching_leaves_no_held_source(run, bus):
    sweep = case_sweep(run, bus, 20, Case("same", "rise"), (0.0, 1e-10), 0.0, "sweep-tt-x bus")
    assert "hold_AGG" not in sweep.circuit
    assert all("hold_AGG" not in point.block for point in sweep.points)


def test_lead_lets_the_lowest_skew_start_at_start(run, bus, corner):
    low = -123e-12
    lead = lead_for(corner, low)
    assert lead == pytest.approx(round(lead / 50e-12) * 50e-12, abs=1e-18) and lead > -low
    sweep = case_sweep(run, bus, 20, Case("same", "rise"), (low, 0.0), lead, "sweep-tt-x bus")
    assert seconds(parameters(sweep.points[2].block)["start_AGG"]) >= START

    # just past what the lead allows
    clock_ramp = ramp(corner, CLOCK_SLEW, "rise")
    aggressor_ramp = ramp(corner, CLOCK_SLEW, "fall")
    header = corner.header
    edge = -(lead + clock_ramp * crossing_share(header, "rise")
             - aggressor_ramp * crossing_share(header, "fall"))
    case_sweep(run, bus, 20, Case("same", "rise"), (edge + 1e-15, 0.0), lead, "sweep-tt-x bus")
    with pytest.raises(IrlpiError, match="lead of .* is too short"):
        case_sweep(run, bus, 20, Case("same", "rise"), (edge - 1e-14, 0.0), lead, "sweep-tt-x bus")


# rows of a case

def figures(delay, extra=None):
    """Measured figures of a clean rising run whose receiver crosses at delay after the clock."""
    values = {"tclock": 30e-12, "vnear": 0.0, "vfar": 0.0, "vnearclock": 0.0, "vfarclock": 0.01, "vfarend": 0.7,
              "vend": 0.0, "tnear": 100e-12, "tnearfirst": 80e-12, "tnearsecond": 150e-12, "tfar": 200e-12,
              "tfarfirst": 150e-12, "tfarsecond": 300e-12, "treceiver": 30e-12 + delay, "crossing1": 230e-12,
              "extreme": 0.0}
    values.update(extra or {})
    return values


def finished(run, bus, delays, extra=None):
    sweep = case_sweep(run, bus, 20, Case("same", "rise"), (-1e-10, 0.0, 1e-10), 2e-10, "sweep-tt-x bus")
    for index, delay in enumerate(delays):
        sweep.results[index] = figures(delay, (extra or {}).get(index))
        sweep.origins[index] = "sweep-tt-x"
    return sweep


def test_rows_take_the_change_against_the_quiet_run(run, bus, corner):
    sweep = finished(run, bus, [400e-12, 390e-12, 380e-12, 350e-12, 401e-12],
                     {3: {"crossing2": 300e-12, "crossing3": 320e-12, "extreme": 0.45}})
    quiet, settled, rows = case_rows(run, sweep)
    assert quiet["delay"] == pytest.approx(400e-12, rel=1e-6, abs=0) and settled["delay"] == pytest.approx(390e-12, rel=1e-6, abs=0)
    assert [row["delay_change_ps"] for row in rows] == pytest.approx([-20.0, -50.0, 1.0], rel=1e-6, abs=0)
    assert [row["skew_ps"] for row in rows] == [-100.0, 0.0, 100.0]
    assert rows[1]["crossings"] == 3 and rows[1]["glitch_peak_mv"] == pytest.approx(450.0, rel=1e-6, abs=0)
    assert rows[0]["glitch_peak_mv"] == ""
    assert rows[0]["disturbance_mv"] == pytest.approx(10.0, rel=1e-6, abs=0)
    assert rows[0]["near_delay_ps"] == pytest.approx(70.0, rel=1e-6, abs=0)
    assert rows[0]["far_slew_ps"] == pytest.approx(150.0 / corner.header.slew_derate, rel=1e-6, abs=0)


def test_point_without_a_figure_fails_the_case_and_is_named(run, bus):
    sweep = finished(run, bus, [400e-12] * 5)
    del sweep.results[3]["treceiver"]
    with pytest.raises(SimulationError, match=r"same_rise', 0\.0\).*no value for treceiver"):
        case_rows(run, sweep)


def test_point_off_its_rail_before_the_first_edge_fails(run, bus):
    sweep = finished(run, bus, [400e-12] * 5, {2: {"vfar": 0.01}})
    with pytest.raises(SimulationError, match=r"-100\.0\).*off its rail before the earliest edge"):
        case_rows(run, sweep)


# cache entries of a sweep point

@pytest.fixture
def engine(kit, tmp_path):
    return Engine(tmp_path / "work", kit.osdi, jobs=1, program=str(FAKE), progress=False)


def cached_point(engine, kit):
    point = Point(("same_rise", -100.0), "* fake figure delay = 1e-10", ("delay",))
    sweep = Sweep("sweep-tt-x bus same_rise", "* fake\n", [point])
    key = point_key(sweep.circuit + point.block, point.value, engine.version, {}, file_digest(kit.osdi))
    return sweep, key


def test_garbled_cache_entry_fails_with_the_point_named(engine, kit):
    sweep, key = cached_point(engine, kit)
    path = engine.cache.path(key)
    path.parent.mkdir(parents=True)
    path.write_text("{garbled")
    with pytest.raises(CacheError, match=r"same_rise', -100\.0\).*not valid JSON"):
        engine.run([sweep])
    assert not sweep.results


def test_cache_entry_without_a_figure_fails_with_the_point_named(engine, kit):
    sweep, key = cached_point(engine, kit)
    engine.cache.put(key, sweep.points[0].value, {"other": 1.0})
    with pytest.raises(CacheError, match=r"same_rise', -100\.0\) has no delay"):
        engine.run([sweep])


def test_failed_point_is_named_by_its_skew(engine):
    sweep = Sweep("sweep-tt-x bus same_rise", "* fake\n",
                  [Point(("same_rise", value), f"* fake figure delay = {value}e-12", ("delay",))
                   for value in (-100.0, 0.0)] + [Point(("same_rise", 100.0), "* nothing", ("delay",))])
    with pytest.raises(SimulationError, match=r"point \('same_rise', 100\.0\): no value printed for delay"):
        engine.run([sweep])
    assert 2 not in sweep.results


def test_cached_point_keeps_the_run_that_made_it(engine):
    sweep = Sweep("sweep-tt-x bus same_rise", "* fake\n", [Point(("same_rise", 0.0), "* fake figure delay = 1",
                                                               ("delay",))], run="sweep-tt-first")
    engine.run([sweep])
    again = Sweep(sweep.label, sweep.circuit, sweep.points, run="sweep-tt-second")
    engine.run([again])
    assert again.origins[0] == "sweep-tt-first" and engine.cached == 1


# bus records

def record(folder, name, run, bus=None):
    path = folder / "bus" / name / "bus.json"
    path.parent.mkdir(parents=True)
    bus = bus or {"layer": "M7", "length_um": 300.0, "width_um": 0.032, "wires": 9}
    entry = {"run": run, "corner": "tt", "bus": bus, "victim_driver": VICTIM, "aggressor_driver": "INVx1_ASAP7_75t_R",
             "receiver": "INVx2_ASAP7_75t_R", "receiver_load_inputs": 1.0, "segments": 20}
    path.write_text(json.dumps(sealed(entry)))
    return path


def test_latest_bus_is_read_whatever_the_folder_order(tmp_path):
    record(tmp_path, "a", "bus-tt-20261221T050000Z")
    record(tmp_path, "b", "bus-tt-20261221T040000Z")
    assert read_bus_record(tmp_path)[0].parent.name == "a"
    record(tmp_path, "c", "bus-tt-20261221T060000Z")
    assert read_bus_record(tmp_path)[0].parent.name == "c"
    assert read_bus_record(tmp_path, "b")[0].parent.name == "b"


def test_two_buses_of_the_same_second_are_refused(tmp_path):
    record(tmp_path, "a", "bus-tt-20261221T050000Z")
    record(tmp_path, "b", "bus-tt-20261221T050000Z")
    with pytest.raises(IrlpiError, match="a, b were written by runs of the same second; give --bus"):
        read_bus_record(tmp_path)


def test_missing_or_garbled_bus_is_refused(tmp_path):
    with pytest.raises(IrlpiError, match="holds no bus; run irlpi bus first"):
        read_bus_record(tmp_path)
    with pytest.raises(IrlpiError, match="--bus nowhere: .* does not exist"):
        read_bus_record(tmp_path, "nowhere")
    path = record(tmp_path, "a", "bus-tt-20261221T050000Z")
    path.write_text("{")
    with pytest.raises(InputError, match="cannot be read as a bus record"):
        read_bus_record(tmp_path)
    path.write_text(json.dumps(sealed({"run": "bus-tt-20261221T050000Z"})))
    with pytest.raises(InputError, match="bus record has no corner, bus, victim_driver"):
        read_bus_record(tmp_path)


def test_bus_that_the_kit_no_longer_gives_is_refused(kit, bus, tmp_path):
    stored = bus.to_json()
    path = record(tmp_path, "a", "bus-tt-20261221T050000Z", stored)
    assert rebuilt_bus(kit, read_bus_record(tmp_path)[1], path) == bus
    stored["coupling_ff_per_um"] *= 1.001
    path = record(tmp_path, "b", "bus-tt-20261221T060000Z", stored)
    with pytest.raises(InputError, match="bus.coupling_ff_per_um is .* but the kit now gives"):
        rebuilt_bus(kit, read_bus_record(tmp_path)[1], path)


@pytest.mark.parametrize("name, factor, refused", [
    ("thickness_um", 1 + 2e-9, True), ("thickness_um", 1 + 0.5e-9, False),
    ("below_um", 1 + 2e-9, True), ("permittivity", 1 - 2e-9, True)])
def test_bus_of_another_section_is_refused(kit, bus, tmp_path, name, factor, refused):
    stored = bus.to_json()
    stored[name] *= factor
    path = record(tmp_path, "a", "bus-tt-20261221T050000Z", stored)
    if not refused:
        assert rebuilt_bus(kit, read_bus_record(tmp_path)[1], path) == bus
        return
    with pytest.raises(InputError, match=f"bus.{name} is .* but the kit now gives"):
        rebuilt_bus(kit, read_bus_record(tmp_path)[1], path)


def test_bus_of_the_aspect_ratio_model_is_refused(kit, bus, tmp_path):
    stored = {key: value for key, value in bus.to_json().items()
              if key not in ("thickness_um", "below_um", "above_um", "permittivity")}
    stored.update(aspect_ratio=2.0, ground_ff_per_um_by_aspect_ratio={"2": bus.ground_ff_per_um})
    path = record(tmp_path, "a", "bus-tt-20261221T050000Z", stored)
    with pytest.raises(InputError, match="bus.thickness_um is None in the record, but the kit now gives .*"
                                         "run irlpi bus again"):
        rebuilt_bus(kit, read_bus_record(tmp_path)[1], path)


# command line

SWEEP = ["sweep", "--skew", "-100ps:200ps"]


def refused(capsys, words, *parts):
    assert main(words) == 1
    message = capsys.readouterr().err
    for part in parts:
        assert part in message
    return message


@pytest.fixture
def unheld(monkeypatch):
    import irlpi.cli

    def held(folder):
        raise AssertionError(f"the work folder {folder} was held before the refusal")

    monkeypatch.setattr(irlpi.cli, "_hold", held)


@pytest.fixture
def built(tmp_path, kit, bus):
    record(tmp_path, "default", "bus-tt-20261221T050000Z", bus.to_json())
    return ["--work", str(tmp_path)]


@pytest.mark.parametrize("skew, part", [("-4000.001ps:0ps", "reaches past the study's skew span"),
                                        ("0ps:2000.001ps", "reaches past the study's skew span"),
                                        ("-100:200ps", "is not a quantity in s"),
                                        ("200ps:-100ps", "from low to high")])
def test_skew_range_is_refused_before_any_run(capsys, unheld, built, skew, part):
    refused(capsys, built + ["sweep", f"--skew={skew}"], f"--skew {skew}", part)


@pytest.mark.parametrize("step", ["0ps", "-5ps", "5"])
def test_step_is_refused_before_any_run(capsys, unheld, built, step):
    refused(capsys, built + SWEEP + ["--step", step], f"--step {step}")


@pytest.mark.parametrize("active, value", [(["4"], "4"), (["9"], "9"), (["-1"], "-1"), (["3", "3"], "3")])
def test_active_index_that_is_no_aggressor_is_refused(capsys, unheld, built, active, value):
    refused(capsys, built + SWEEP + ["--active", *active], f"--active {value}")


def test_negative_skew_may_follow_the_option_as_a_word(capsys, unheld, tmp_path):
    refused(capsys, ["--work", str(tmp_path)] + SWEEP, "holds no bus; run irlpi bus first")


def test_bus_the_kit_no_longer_gives_is_refused_before_any_run(capsys, unheld, tmp_path, bus):
    stored = bus.to_json()
    stored["ground_ff_per_um"] *= 2
    record(tmp_path, "default", "bus-tt-20261221T050000Z", stored)
    refused(capsys, ["--work", str(tmp_path)] + SWEEP, "bus.ground_ff_per_um", "run irlpi bus again")
