import csv
import hashlib
import json
import re
from types import SimpleNamespace

import pytest

from irlpi.errors import InputError, IrlpiError
from irlpi.sweep.run import (COLUMNS, LEAD_GRID, Case, SweepRun, bus_digest, case_leads, case_record, case_results,
                             case_sweep, lead_for, merge_case, plan_case, run_line, write_case)

CASE = Case("same", "rise")
BASE_PS = 200.0


def digest_of(record):
    """sha256 of the record's canonical JSON without its digest, the rule that bus records are sealed with."""
    body = {key: value for key, value in record.items() if key != "digest"}
    return hashlib.sha256(json.dumps(body, sort_keys=True, separators=(",", ":")).encode()).hexdigest()


FIRST = digest_of({"run": "bus-tt-20261221T050000Z", "segments": 20})
REBUILT = digest_of({"run": "bus-tt-20261221T060000Z", "segments": 20})


def figures(delay):
    """Measured figures of a clean rising run whose receiver crosses at delay after the clock."""
    return {"tclock": 30e-12, "vnear": 0.0, "vfar": 0.0, "vnearclock": 0.0, "vfarclock": 0.01, "vfarend": 0.7,
            "vend": 0.0, "tnear": 100e-12, "tnearfirst": 80e-12, "tnearsecond": 150e-12, "tfar": 200e-12,
            "tfarfirst": 150e-12, "tfarsecond": 300e-12, "treceiver": 30e-12 + delay, "crossing1": 230e-12,
            "extreme": 0.0}


def curve(value, lead):
    """Delay in ps of a point: a dip around zero skew; the settled run lies 3 ps below the quiet one."""
    if value == "quiet":
        return BASE_PS
    if value == "settled":
        return BASE_PS - 3.0
    return BASE_PS - 60.0 / (1.0 + (value / 100.0) ** 2)


def sweep(run, bus, folder, skews_ps, run_name, digest=FIRST, delay=curve, origins=None):
    """One sweep of CASE into folder with figures from delay(value, lead), as irlpi sweep adds it."""
    plan = plan_case(folder, CASE, digest)
    skews = [skew * 1e-12 for skew in skews_ps]
    lead, kept = case_leads(run.corner, plan, skews)
    case = case_sweep(run, bus, 20, CASE, skews, lead, run_name, kept)
    for index, point in enumerate(case.points):
        case.results[index] = figures(delay(point.value[1], point.extra["lead"]) * 1e-12)
        case.origins[index] = (origins or {}).get(point.value[1], run_name)
    references, rows = case_results(run, case)
    merged, kept_references, agreed = merge_case(plan, references, rows, digest)
    this_range = {"run": run_name, "skew_ps": [skews_ps[0], skews_ps[-1]], "step_ps": skews_ps[1] - skews_ps[0],
                  "lead_ps": lead * 1e12, "auto_step": None, "points": len(skews), "added": len(skews) - agreed,
                  "agreed": agreed}
    shared = {"run": run_name, "bus": folder.name, "bus_digest": digest, "ladder": "rc", "ngspice": "ngspice-45"}
    record, summary = case_record(shared, plan, merged, kept_references, this_range)
    write_case(plan, merged, record)
    return plan, case


def rows_of(path):
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def record_of(path):
    return json.loads(path.with_suffix(".json").read_text())


# ranges of one case

def test_second_range_adds_its_points_and_keeps_the_first(run, bus, tmp_path):
    sweep(run, bus, tmp_path, (-200.0, -100.0, 0.0), "sweep-tt-first")
    sweep(run, bus, tmp_path, (0.0, 100.0, 200.0), "sweep-tt-second")

    rows = rows_of(tmp_path / "same_rise.csv")
    assert [row["skew_ps"] for row in rows] == ["-200", "-100", "0", "100", "200"]
    # the overlapping skew is taken once, and keeps the run that first wrote it
    assert [row["run"] for row in rows] == ["sweep-tt-first"] * 3 + ["sweep-tt-second"] * 2
    assert {row["bus_digest"] for row in rows} == {FIRST} and {row["ladder"] for row in rows} == {"rc"}
    assert rows[2]["delay_change_ps"] == "-60"


def test_record_lists_both_ranges_and_every_run(run, bus, tmp_path):
    sweep(run, bus, tmp_path, (-200.0, -100.0, 0.0), "sweep-tt-first")
    sweep(run, bus, tmp_path, (0.0, 100.0, 200.0), "sweep-tt-second", origins={100.0: "sweep-tt-earlier"})

    record = record_of(tmp_path / "same_rise.csv")
    assert [(entry["run"], entry["skew_ps"], entry["added"], entry["agreed"]) for entry in record["ranges"]] == [
        ("sweep-tt-first", [-200.0, 0.0], 3, 0), ("sweep-tt-second", [0.0, 200.0], 2, 1)]
    assert record["runs"] == ["sweep-tt-earlier", "sweep-tt-first", "sweep-tt-second"]
    assert record["run"] == "sweep-tt-second" and record["points"] == 5 and record["skew_ps"] == [-200.0, 200.0]
    assert record["summary"]["peak"] == {"skew_ps": 0.0, "delay_change_ps": -60.0}
    assert record["supersedes"] is None


def test_summary_covers_both_ranges(run, bus, tmp_path):
    sweep(run, bus, tmp_path, (-800.0, -400.0), "sweep-tt-first")
    plan, _ = sweep(run, bus, tmp_path, (400.0, 800.0), "sweep-tt-second")
    summary = record_of(plan.path)["summary"]
    assert summary["ends_ps"] == pytest.approx([-60 / 65, -60 / 65], rel=1e-5, abs=0)
    assert summary["settled_change_ps"] == pytest.approx(-3.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("shift_ps, now", [(2e-3, "170.002"), (-2e-3, "169.998")])
def test_overlapping_skew_that_disagrees_fails_naming_case_and_skew(run, bus, tmp_path, shift_ps, now):
    plan, _ = sweep(run, bus, tmp_path, (-200.0, -100.0, 0.0), "sweep-tt-first")
    before = plan.path.read_text(), plan.path.with_suffix(".json").read_text()

    def moved(value, lead):
        return curve(value, lead) + (shift_ps if value == -100.0 else 0.0)

    with pytest.raises(IrlpiError, match=r"case same_rise: .*same_rise\.csv does not agree with this sweep: "
                                         rf"skew -100 ps: delay_ps 170 in the file, {now} now") as caught:
        sweep(run, bus, tmp_path, (-100.0, 0.0), "sweep-tt-second", delay=moved)
    assert "no file was changed" in str(caught.value)
    assert (plan.path.read_text(), plan.path.with_suffix(".json").read_text()) == before


@pytest.mark.parametrize("shift_ps, agrees", [(4e-5, True), (6e-5, False)])
def test_agreement_is_the_text_that_the_file_holds(run, bus, tmp_path, shift_ps, agrees):
    # the finest figure at -100 ps is the change of -30 ps, written with 6 significant digits: -29.99996
    # reads -30 and -29.99994 reads -29.9999
    sweep(run, bus, tmp_path, (-100.0, 0.0), "sweep-tt-first")

    def moved(value, lead):
        return curve(value, lead) + (shift_ps if value == -100.0 else 0.0)

    if agrees:
        sweep(run, bus, tmp_path, (-100.0, 0.0), "sweep-tt-second", delay=moved)
        assert len(record_of(tmp_path / "same_rise.csv")["ranges"]) == 2
        return
    with pytest.raises(IrlpiError, match="skew -100 ps: delay_change_ps -30 in the file, -29.9999 now"):
        sweep(run, bus, tmp_path, (-100.0, 0.0), "sweep-tt-second", delay=moved)


def test_reference_that_disagrees_fails_naming_its_lead(run, bus, tmp_path):
    sweep(run, bus, tmp_path, (-100.0, 0.0), "sweep-tt-first")

    def quieter(value, lead):
        return curve(value, lead) - (0.5 if value == "quiet" else 0.0)

    with pytest.raises(IrlpiError, match=r"quiet and settled runs at lead 150 ps give other figures"):
        sweep(run, bus, tmp_path, (100.0, 200.0), "sweep-tt-second", delay=quieter)


# leads

def test_lower_range_takes_a_longer_lead_and_overlap_keeps_its_own(run, bus, tmp_path):
    plan, _ = sweep(run, bus, tmp_path, (-100.0, 0.0), "sweep-tt-first")
    first_lead = lead_for(run.corner, -100e-12)
    _, case = sweep(run, bus, tmp_path, (-300.0, -100.0), "sweep-tt-second")

    starts = {point.value[1]: point.extra["lead"] for point in case.points}
    assert starts[-100.0] == first_lead and starts[-300.0] == lead_for(run.corner, -300e-12) > first_lead
    # references of both leads, the new one first
    assert [(point.value[1], point.extra["lead"]) for point in case.points if isinstance(point.value[1], str)] == [
        ("quiet", starts[-300.0]), ("settled", starts[-300.0]), ("quiet", first_lead), ("settled", first_lead)]

    rows = rows_of(plan.path)
    assert [(row["skew_ps"], row["lead_ps"]) for row in rows] == [
        ("-300", f"{starts[-300.0] * 1e12:.0f}"), ("-100", f"{first_lead * 1e12:.0f}"),
        ("0", f"{first_lead * 1e12:.0f}")]
    assert [entry["lead_ps"] for entry in record_of(plan.path)["references"]] == [
        round(first_lead * 1e12, 3), round(starts[-300.0] * 1e12, 3)]


def test_each_row_changes_against_the_quiet_run_of_its_lead(run, bus, tmp_path):
    def leaning(value, lead):
        # every run of the longer lead is 0.25 ps slower, the quiet run included
        return curve(value, lead) + (0.25 if lead > 200e-12 else 0.0)

    plan, _ = sweep(run, bus, tmp_path, (-100.0, 0.0), "sweep-tt-first", delay=leaning)
    sweep(run, bus, tmp_path, (-300.0, -100.0), "sweep-tt-second", delay=leaning)
    rows = {row["skew_ps"]: row for row in rows_of(plan.path)}
    assert rows["-300"]["delay_change_ps"] == f"{-60 / 10:.6g}"
    assert float(rows["-300"]["delay_ps"]) == pytest.approx(BASE_PS - 6 + 0.25, rel=1e-6, abs=0)
    record = record_of(plan.path)
    # the low end settles at the settled change of its own lead
    assert record["quiet"]["delay_ps"] == pytest.approx(BASE_PS + 0.25, rel=1e-12, abs=0)


# the clock ramp is 25 ps, so -125 ps needs a lead of exactly 150 ps and 1 fs lower needs 200 ps
@pytest.mark.parametrize("low_ps, longer", [(-125.0, False), (-125.001, True)])
def test_file_lead_serves_a_range_it_covers(run, bus, tmp_path, low_ps, longer):
    sweep(run, bus, tmp_path, (-100.0, 0.0), "sweep-tt-first")
    lead = lead_for(run.corner, -100e-12)
    plan = plan_case(tmp_path, CASE, FIRST)
    assert lead_for(run.corner, low_ps * 1e-12) == (lead + LEAD_GRID if longer else lead)
    assert case_leads(run.corner, plan, [low_ps * 1e-12, 50e-12])[0] == (lead + LEAD_GRID if longer else lead)


def test_shorter_new_range_keeps_the_file_lead(run, bus, tmp_path):
    sweep(run, bus, tmp_path, (-300.0, 0.0), "sweep-tt-first")
    plan = plan_case(tmp_path, CASE, FIRST)
    lead, kept = case_leads(run.corner, plan, [0.0, 100e-12])
    assert lead == lead_for(run.corner, -300e-12) > lead_for(run.corner, 100e-12)
    assert kept == {0.0: lead}


# another bus record

def test_row_of_another_digest_starts_a_new_file_naming_the_old(run, bus, tmp_path):
    sweep(run, bus, tmp_path, (-200.0, -100.0, 0.0), "sweep-tt-first")
    old = (tmp_path / "same_rise.csv").read_text()
    plan, _ = sweep(run, bus, tmp_path, (0.0, 100.0), "sweep-tt-second", digest=REBUILT)

    moved = tmp_path / "superseded" / f"rc_{FIRST[:12]}" / "same_rise.csv"
    assert plan.moved_to == moved and moved.read_text() == old and moved.with_suffix(".json").is_file()
    rows = rows_of(plan.path)
    assert [row["skew_ps"] for row in rows] == ["0", "100"] and {row["bus_digest"] for row in rows} == {REBUILT}
    record = record_of(plan.path)
    assert record["supersedes"] == f"superseded/rc_{FIRST[:12]}/same_rise.csv"
    assert [entry["run"] for entry in record["ranges"]] == ["sweep-tt-second"]

    # the new file keeps naming the old one as ranges are added to it
    sweep(run, bus, tmp_path, (100.0, 200.0), "sweep-tt-third", digest=REBUILT)
    assert record_of(plan.path)["supersedes"] == f"superseded/rc_{FIRST[:12]}/same_rise.csv"


def test_file_of_another_ladder_is_moved_aside(run, bus, tmp_path):
    sweep(run, bus, tmp_path, (-100.0, 0.0), "sweep-tt-first")
    path = tmp_path / "same_rise.csv"
    path.write_text(path.read_text().replace(",rc,", ",rlc,"))
    record = record_of(path)
    record["ladder"] = "rlc"
    path.with_suffix(".json").write_text(json.dumps(record))
    assert plan_case(tmp_path, CASE, FIRST).moved_to == tmp_path / "superseded" / f"rlc_{FIRST[:12]}" / path.name


def test_occupied_superseded_folder_is_refused_before_any_run(run, bus, tmp_path):
    sweep(run, bus, tmp_path, (-100.0, 0.0), "sweep-tt-first")
    taken = tmp_path / "superseded" / f"rc_{FIRST[:12]}" / "same_rise.json"
    taken.parent.mkdir(parents=True)
    taken.write_text("{}")
    with pytest.raises(IrlpiError, match=re.escape(f"{taken} is already there; move one of them")):
        plan_case(tmp_path, CASE, REBUILT)


# case files that cannot be added to

def old_file(folder):
    """A case file as sweeps wrote it before rows carried their bus record's digest."""
    path = folder / "same_rise.csv"
    path.write_text(",".join(COLUMNS[:10] + ("run",)) + "\n-100,180,-20,50,260,160,520,1,,0.001,sweep-tt-old\n")
    path.with_suffix(".json").write_text('{"run": "sweep-tt-old"}\n')
    return path


def test_file_without_digests_is_moved_aside_and_named(run, bus, tmp_path):
    old = old_file(tmp_path).read_text()
    plan, _ = sweep(run, bus, tmp_path, (0.0, 100.0), "sweep-tt-new")
    moved = tmp_path / "superseded" / "no_digest" / "same_rise.csv"
    assert moved.read_text() == old and moved.with_suffix(".json").read_text() == '{"run": "sweep-tt-old"}\n'
    assert record_of(plan.path)["supersedes"] == "superseded/no_digest/same_rise.csv"
    assert [row["skew_ps"] for row in rows_of(plan.path)] == ["0", "100"]


def test_file_without_digests_or_record_is_moved_aside(run, bus, tmp_path):
    old_file(tmp_path).with_suffix(".json").unlink()
    sweep(run, bus, tmp_path, (0.0, 100.0), "sweep-tt-new")
    assert (tmp_path / "superseded" / "no_digest" / "same_rise.csv").is_file()
    assert not (tmp_path / "superseded" / "no_digest" / "same_rise.json").exists()


def test_header_of_neither_layout_is_refused(tmp_path):
    path = old_file(tmp_path)
    path.write_text(path.read_text().replace(",run\n", ",run,bus_digest\n", 1))
    with pytest.raises(InputError, match="header is not skew_ps,") as caught:
        plan_case(tmp_path, CASE, FIRST)
    assert caught.value.path == path and caught.value.line == 1


@pytest.fixture
def written(run, bus, tmp_path):
    plan, _ = sweep(run, bus, tmp_path, (-100.0, 0.0, 100.0), "sweep-tt-first")
    return plan.path


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count, old
    path.write_text(text.replace(old, new, count))


@pytest.mark.parametrize("old, new, line, reason", [
    ("\n0,", "\n0x,", 3, "skew_ps is '0x', not a finite number"),
    (",170,", ",nan,", 2, "delay_ps is 'nan', not a finite number"),
    ("\n100,", "\n-100,", 4, "holds skew -100 ps twice"),
    (",sweep-tt-first,rc,", ",,rc,", 2, "has no run"),
    (",rc,", ",rc,extra,", 2, "does not have the 14 fields of the header"),
])
def test_garbled_row_is_refused_with_its_line(written, tmp_path, old, new, line, reason):
    edit(written, old, new)
    with pytest.raises(InputError, match=re.escape(reason)) as caught:
        plan_case(tmp_path, CASE, FIRST)
    assert caught.value.path == written and caught.value.line == line


def test_rows_of_two_digests_are_refused(written, tmp_path):
    edit(written, FIRST, REBUILT)
    with pytest.raises(InputError, match="more than one bus digest or ladder"):
        plan_case(tmp_path, CASE, FIRST)


@pytest.mark.parametrize("change, reason", [
    ({"points": 2}, "points is 2, but its CSV gives 3"),
    ({"bus_digest": REBUILT}, "bus_digest is '.*', but its CSV gives"),
    ({"references": []}, "references hold no quiet and settled runs at lead 150 ps"),
    ({"references": {"150": {}}}, "references is not a list"),
    ({"references": [{"lead_ps": 150.0, "quiet": {"delay_ps": "200"}, "settled": {"delay_ps": 197.0}}]},
     "references is not a list of quiet and settled figures"),
    ({"ranges": None}, "ranges is not a list"),
])
def test_record_that_does_not_match_its_rows_is_refused(written, tmp_path, change, reason):
    path = written.with_suffix(".json")
    record = json.loads(path.read_text())
    record.update(change)
    path.write_text(json.dumps(record))
    with pytest.raises(InputError, match=reason) as caught:
        plan_case(tmp_path, CASE, FIRST)
    assert caught.value.path == path


@pytest.mark.parametrize("text", ["{", None])
def test_missing_or_unreadable_record_is_refused(written, tmp_path, text):
    path = written.with_suffix(".json")
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(InputError, match="is missing|cannot be read as a case record") as caught:
        plan_case(tmp_path, CASE, FIRST)
    assert caught.value.path == path


# bus record digest

@pytest.mark.parametrize("digest, refused", [
    (FIRST, False), (FIRST[:63], True), (FIRST + "0", True), (FIRST.upper(), True), (None, True)])
def test_record_without_a_digest_is_refused(tmp_path, digest, refused):
    path = tmp_path / "bus.json"
    record = {"run": "bus-tt-20261221T050000Z"} | ({} if digest is None else {"digest": digest})
    if not refused:
        assert bus_digest(record, path) == FIRST
        return
    with pytest.raises(InputError, match="bus record has no digest") as caught:
        bus_digest(record, path)
    assert caught.value.path == path


# closing line

def test_run_line_counts_sweep_points_apart_from_the_other_runs():
    from irlpi.spice.runner import Tally

    engine = SimpleNamespace(runs=13, cached=6, cpu_seconds=lambda: 219.6)
    line = run_line(SweepRun("sweep-tt-20261221T070010Z", [], engine, Tally(12, 4)))
    assert line == ("irlpi sweep: run sweep-tt-20261221T070010Z, 12 sweep points simulated and 4 read from the "
                    "cache, 1 other run simulated and 2 read from the cache, 220 s of ngspice CPU")
    engine = SimpleNamespace(runs=1, cached=2, cpu_seconds=lambda: 3.0)
    line = run_line(SweepRun("sweep-tt-x", [], engine, Tally(1, 0)))
    assert "1 sweep point simulated and 0 read from the cache, 0 other runs simulated and 2 read" in line
