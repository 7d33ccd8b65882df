import math

import pytest

from irlpi.errors import IrlpiError
from irlpi.sweep.curve import (MAX_POINTS, WINDOW_THRESHOLD, not_closed_note, parse_skew_range, parse_step,
                               skew_list, summarize)

PS = 1e-12
DOMAIN = (-100 * PS, 200 * PS)
SKEWS = tuple(value * PS for value in (-100, -50, 0, 50, 100, 150, 200))


def curve(*changes_ps):
    return SKEWS[:len(changes_ps)], [value * PS for value in changes_ps]


# skew range

def test_skew_range_exactly_at_each_end_of_the_span():
    assert parse_skew_range("-100ps:200ps", DOMAIN) == DOMAIN
    assert parse_skew_range("-0.1ns:0.2ns", DOMAIN) == DOMAIN


@pytest.mark.parametrize("text", ["-100.001ps:200ps", "-100ps:200.001ps"])
def test_skew_range_just_past_an_end_is_refused(text):
    with pytest.raises(IrlpiError) as caught:
        parse_skew_range(text, DOMAIN, source="study.toml")
    message = str(caught.value)
    assert message.startswith(f"--skew {text}:")
    assert "span of -100 ps to 200 ps" in message and "domain.skew_ps in study.toml" in message


@pytest.mark.parametrize("text", ["-100:200ps", "-100ps:200", "", "abc", "-100ps", "-100ps:0ps:200ps",
                                  "200ps:-100ps", "50ps:50ps", "1e400ps:1e401ps"])
def test_skew_range_garbled_missing_unit_reversed_or_empty_is_refused(text):
    with pytest.raises(IrlpiError, match=f"^--skew {text}:"):
        parse_skew_range(text, DOMAIN)


# step

def test_step_parses_seconds_and_auto():
    assert parse_step("2.5ps") == 2.5 * PS
    assert parse_step("auto") == "auto"


@pytest.mark.parametrize("text", ["0ps", "-1ps", "0", "1", "ps", "fast", "1e400ps", "0.0001ps"])
def test_step_zero_negative_missing_unit_or_garbled_is_refused(text):
    with pytest.raises(IrlpiError, match=f"^--step {text}:"):
        parse_step(text)


# skew list

def test_step_that_does_not_divide_the_range_still_ends_on_high():
    assert skew_list(-100 * PS, 200 * PS, 70 * PS) == tuple(
        value * PS for value in (-100, -30, 40, 110, 180, 200))


def test_grid_landing_on_high_does_not_repeat_it():
    skews = skew_list(0.0, 100 * PS, 0.1 * PS)
    assert len(skews) == 1001 and skews[-1] == 100e-12 and skews[-2] == 99.9e-12
    assert skews[37] == 3.7e-12
    assert all(before < after for before, after in zip(skews, skews[1:]))


def test_step_larger_than_the_range_gives_both_ends():
    assert skew_list(-10 * PS, 10 * PS, 50 * PS) == (-10 * PS, 10 * PS)


def test_count_limit_of_2001_points():
    assert len(skew_list(0.0, 2000 * PS, PS)) == MAX_POINTS == 2001
    with pytest.raises(IrlpiError, match="2002 points"):
        skew_list(0.0, 2001 * PS, PS)
    with pytest.raises(IrlpiError, match="2002 points"):
        skew_list(0.0, 2000.5 * PS, PS)


# window and closure

def test_window_edges_are_interpolated_at_the_threshold():
    summary = summarize(*curve(0.2, 3.0, 8.0, 2.0, 0.5))
    start, end = summary.window
    assert start == pytest.approx(-100 * PS + 50 * PS * 0.8 / 2.8, abs=1e-18)
    assert end == pytest.approx(50 * PS + 50 * PS * 1.0 / 1.5, abs=1e-18)
    assert summary.width == pytest.approx(end - start, rel=1e-6, abs=0)
    assert summary.closed and not_closed_note(summary) is None


def test_negative_window_crosses_minus_threshold():
    summary = summarize(*curve(0.5, -4.0, -6.0, -0.2))
    assert summary.window == pytest.approx((-100 * PS + 50 * PS * 1.5 / 4.5, 50 * PS - 50 * PS * 0.8 / 5.8),
                                           abs=1e-18)


@pytest.mark.parametrize("low_end, high_end, closed", [
    (0.999, 0.5, True), (1.0, 0.5, True), (1.001, 0.5, False),
    (0.5, 0.999, True), (0.5, 1.0, True), (0.5, 1.001, False),
    (0.5, -1.0, True), (-1.001, 0.5, False),
])
def test_end_just_inside_and_just_past_one_ps(low_end, high_end, closed):
    changes = (low_end, 3.0, 5.0, 3.0, high_end)
    summary = summarize(*curve(*changes))
    assert summary.closed is closed
    assert summary.ends == (low_end * PS, high_end * PS)

    # an end past the threshold is the window edge; otherwise the edge is interpolated
    start, end = summary.window
    if abs(low_end) > 1.0:
        assert start == -100 * PS
    else:
        assert start == pytest.approx(-100 * PS + 50 * PS * (1.0 - low_end) / (3.0 - low_end), abs=1e-18)
    if abs(high_end) > 1.0:
        assert end == 100 * PS
    else:
        assert end == pytest.approx(50 * PS + 50 * PS * (3.0 - 1.0) / (3.0 - high_end), abs=1e-18)


def test_not_closed_note_names_each_open_end():
    skews = (-100 * PS, 50 * PS, 200 * PS)
    assert not_closed_note(summarize(skews, (0.0, 6 * PS, 3.2 * PS))) == \
        "not closed: delay change 3.20 ps at the high end (200 ps)"
    assert not_closed_note(summarize(skews, (-1.5 * PS, 6 * PS, 3.2 * PS))) == \
        "not closed: delay change -1.50 ps at the low end (-100 ps) and 3.20 ps at the high end (200 ps)"


@pytest.mark.parametrize("low_end, closed", [(-7.999, True), (-9.0, True), (-9.001, False), (-6.999, False)])
def test_low_end_closes_on_the_settled_change(low_end, closed):
    # the low end tends to the settled change of -8 ps, not to zero
    summary = summarize(*curve(low_end, -30.0, -60.0, -20.0, 0.5), settled=-8 * PS)
    assert summary.closed is closed
    start = summary.window[0]
    if closed:
        offset = low_end + 8.0
        level = -1.0
        assert start == pytest.approx(-100 * PS + 50 * PS * (level - offset) / (-22.0 - offset), abs=1e-18)
    else:
        assert start == -100 * PS
        assert "from its settled -8.00 ps" in not_closed_note(summary)


def test_settled_low_end_is_no_window_of_its_own():
    # a curve resting on its settled change until the last point has its window there only
    summary = summarize(*curve(-8.0, -8.2, -7.9, -8.5, -30.0), settled=-8 * PS)
    assert summary.window == pytest.approx((50 * PS + 50 * PS * 0.5 / 21.5, 100 * PS), abs=1e-18)
    assert not summary.closed and "-30.00 ps at the high end" in not_closed_note(summary)


def test_flat_curve_has_no_window():
    summary = summarize(*curve(0.3, -0.9, 1.0, 0.1))
    assert summary.window is None and summary.width == 0.0 and summary.closed


# greatest, least and peak

@pytest.mark.parametrize("changes, greatest, least, peak", [
    ((1.0, 5.0, -3.0, 2.0), (-50, 5.0), (0, -3.0), "greatest"),
    ((2.0, -3.0, 5.0, 1.0), (0, 5.0), (-50, -3.0), "greatest"),
    ((1.0, -5.0, 3.0, 2.0), (0, 3.0), (-50, -5.0), "least"),
    ((2.0, 3.0, -5.0, 1.0), (-50, 3.0), (0, -5.0), "least"),
    ((4.0, -4.0), (-100, 4.0), (-50, -4.0), "greatest"),
    ((-4.0, 4.0), (-50, 4.0), (-100, -4.0), "greatest"),
])
def test_greatest_least_and_peak(changes, greatest, least, peak):
    summary = summarize(*curve(*changes))
    assert summary.greatest == (greatest[0] * PS, greatest[1] * PS)
    assert summary.least == (least[0] * PS, least[1] * PS)
    assert summary.peak == getattr(summary, peak)


# refused curves

def test_nan_change_is_refused_naming_its_skew():
    with pytest.raises(IrlpiError, match="skew 0 ps"):
        summarize(SKEWS[:3], (0.0, 2 * PS, math.nan))


@pytest.mark.parametrize("skews, changes", [
    (SKEWS[:3], (0.0, PS)),
    (SKEWS[:1], (PS,)),
    ((0.0, 50 * PS, 50 * PS), (0.0, PS, 0.0)),
    ((0.0, 50 * PS, 20 * PS), (0.0, PS, 0.0)),
    ((0.0, math.inf), (0.0, PS)),
    (SKEWS[:2], (0.0, math.inf)),
])
def test_unequal_short_non_increasing_or_non_finite_curves_are_refused(skews, changes):
    with pytest.raises(IrlpiError):
        summarize(skews, changes)


def test_threshold_is_one_ps():
    assert WINDOW_THRESHOLD == 1e-12
