import math

import pytest

from irlpi.char.search import (
    BISECTION_STEPS, FINAL, GUESSES, PUSHOUT, TRIALS, WIDENINGS, Bisection, BracketError, Search)
from irlpi.errors import IrlpiError
from conftest import finish as run

RELAXED = 50e-12


def judge(stored, delay, relaxed):
    """A trial passes when it stores the value with at most PUSHOUT more delay than relaxed."""
    return stored and delay is not None and delay <= (1 + PUSHOUT) * relaxed


def pushout(boundary, band=2e-12):
    """Trials of a capture boundary: no capture below boundary - band, a pushout of 10 percent at boundary."""
    floor = boundary - band

    def trial(value):
        if value <= floor:
            return False, None
        return True, RELAXED * (1 + PUSHOUT * band / (value - floor))
    return trial


def search(guess=None, low=-300e-12, high=300e-12, **settings):
    return Search("setup", "D", "rise", 5e-12, 5e-12, 0, {}, low, high, guess=guess, **settings)


def boundary_of(trial, high=300e-12):
    """The true boundary of a trial function against its own relaxed end, by fine halving."""
    relaxed = trial(high)[1]
    low, top = -300e-12, high
    for _ in range(80):
        middle = (low + top) / 2
        if judge(*trial(middle), relaxed):
            top = middle
        else:
            low = middle
    return top


@pytest.mark.parametrize("guess", [None, 12.3e-12, 12.35e-12, 11e-12, 14e-12, 40e-12, -30e-12])
def test_answer_is_the_passing_end_within_the_final_bracket(guess):
    trial = pushout(12.3e-12)
    found = search(guess)
    result = run(found, trial)
    boundary = boundary_of(trial)
    assert boundary <= result <= boundary + FINAL
    assert judge(*trial(result), found.relaxed)
    assert found.passing[0] - found.failing[0] <= FINAL


def test_passing_end_is_kept_in_both_orders_of_a_pass_and_a_fail():
    # the guess passes and the step below fails, and the other way round
    for guess, first in ((12.35e-12, True), (12.25e-12, False)):
        trial = pushout(12.3e-12)
        found = search(guess, step=0.1e-12)
        found.record([(found.high, *trial(found.high)), (guess, *trial(guess))])
        assert (found.passing is not None and found.passing[0] == guess) == first
        result = run(found, trial)
        assert judge(*trial(result), found.relaxed)
        assert not judge(*trial(found.failing[0]), found.relaxed)
        assert result == found.passing[0] > found.failing[0]


def test_bracket_that_does_not_straddle_is_widened():
    trial = pushout(12.3e-12)
    found = search(40e-12, step=1e-12)
    run(found, trial)
    # 40 passes, and each step down from the last passing value doubles until 9 ps fails
    assert found.widenings == 4
    assert [value for value, _, _ in found.trials[2:7]] == pytest.approx(
        [39e-12, 37e-12, 33e-12, 25e-12, 9e-12], rel=1e-6, abs=0)


def test_bracket_that_never_straddles_within_the_count_fails():
    trial = pushout(-250e-12)
    found = search(200e-12, step=0.01e-12)
    with pytest.raises(BracketError, match=f"after {WIDENINGS} widenings"):
        run(found, trial)


def test_bracket_whose_failing_end_passes_is_refused():
    with pytest.raises(BracketError, match="does not contain the boundary"):
        run(search(), pushout(-350e-12))
    # widened to the failing end of the span, which passes
    with pytest.raises(BracketError, match="the failing end of its span, and that passes"):
        run(search(-290e-12, step=4e-12), pushout(-350e-12))


def test_relaxed_end_that_fails_is_refused():
    with pytest.raises(BracketError, match="does not store the value"):
        run(search(), pushout(350e-12))


def test_trial_that_fails_outright_is_followed_by_halving():
    trial = pushout(12.3e-12, band=0.5e-12)
    found = search()
    found.record([(found.high, *trial(found.high)), (found.low, *trial(found.low))])
    assert found.failing == (found.low, None)
    assert found.next_values() == [pytest.approx((found.low + found.high) / 2, rel=1e-6, abs=0)]
    # once the failing end has a pushout the step is an interpolation, not the middle
    found.failing = (12.0e-12, 0.5)
    found.passing = (20e-12, -0.5)
    assert found.next_values()[0] == pytest.approx(16e-12, rel=1e-6, abs=0)
    found.passing = (20e-12, -0.1)
    assert found.next_values()[0] > 18e-12


def test_excess_against_the_pushout_and_the_glitch():
    found = search()
    found.relaxed = RELAXED
    assert found.excess(True, RELAXED * 1.0999) < 0 < found.excess(True, RELAXED * 1.1001)
    assert found.excess(False, RELAXED) is None and found.excess(True, None) is None
    glitch = search(criterion="glitch")
    assert glitch.excess(True, 0.0999) < 0 < glitch.excess(True, 0.1001)


def test_trial_count_is_bounded():
    # a trial function that passes and fails at random around the boundary never closes
    answers = iter([True, False] * 100)
    found = search(12e-12, step=0.01e-12)
    found.record([(found.high, True, RELAXED), (12e-12, True, RELAXED)])
    with pytest.raises(IrlpiError, match=f"within {TRIALS} trials"):
        while not found.done:
            value, = found.next_values()
            passed = next(answers)
            found.record([(value, True, RELAXED if passed else 2 * RELAXED)])
            found.failing = (found.failing[0] - 1e-12, 1.0) if found.failing else None


def test_guess_comes_from_the_finished_neighbours():
    neighbours = []
    for value in (10e-12, 14e-12, 11e-12):
        neighbour = search()
        neighbour.passing, neighbour.failing = (value, -0.1), (value - FINAL / 2, 0.1)
        neighbours.append(neighbour)
    for count in (1, 2, 3):
        found = search()
        found.after = tuple(neighbours[:count])
        assert found.ready
        found.begin()
        weights, step = GUESSES[count]
        assert found.guess == pytest.approx(sum(w * n.result for w, n in zip(weights, neighbours)), rel=1e-6, abs=0)
        assert found.step == step
    waiting = search()
    waiting.after = (search(),)
    assert not waiting.ready


def test_bisection_takes_its_fixed_steps():
    found = Bisection("setup", "D", "rise", 5e-12, 5e-12, 0, {}, -100e-12, 100e-12)
    result = run(found, pushout(12.3e-12))
    assert len(found.trials) == BISECTION_STEPS + 2
    assert 12.3e-12 - FINAL <= result <= 12.3e-12 + 200e-12 / 2 ** BISECTION_STEPS


def test_unfinished_search_has_no_result():
    with pytest.raises(IrlpiError, match="has not finished"):
        search().result


def test_flat_excess_on_the_failing_side_still_halves_every_three_steps():
    # a pushout that jumps to 11 percent below 37 ps: regula falsi alone creeps up by 0.05 ps a trial
    found = search()
    result = run(found, lambda value: (True, RELAXED * (1.11 if value < 37e-12 else 1.0)))
    assert 37e-12 <= result <= 37e-12 + FINAL
    assert len(found.trials) <= 2 + 3 * math.ceil(math.log2(600e-12 / FINAL))
    widths = found.widths
    assert all(later <= earlier / 2 for earlier, later in zip(widths, widths[3:]))


def test_guess_held_at_the_failing_end_that_passes_is_refused_at_once():
    found = search(-300e-12, step=4e-12)
    with pytest.raises(BracketError, match="the guess sits at -300 ps"):
        run(found, pushout(-350e-12))
    assert len(found.trials) == 2


def test_bisection_takes_no_guess_from_neighbours():
    neighbour = search()
    neighbour.passing, neighbour.failing = (10e-12, -0.1), (9.95e-12, 0.1)
    found = Bisection("setup", "D", "rise", 5e-12, 5e-12, 0, {}, -100e-12, 100e-12)
    found.after = (neighbour,)
    found.begin()
    assert found.guess is None and found.next_values() == [100e-12, -100e-12]


def counted(kind, trials, neighbours=0):
    found = Search(kind, "D", "rise", 40e-12, 80e-12, 0, {}, -1.0, 1.0)
    found.trials = [None] * trials
    found.passing, found.failing = (12.345e-12, -0.1), (12.3e-12, 0.1)
    found.after = (search(),) * neighbours
    return found


def test_trial_counts_give_each_table_its_mean_and_largest_in_either_order():
    from irlpi.char.run import trial_counts
    for searches in ([counted("setup", 4), counted("setup", 11)], [counted("setup", 11), counted("setup", 4)]):
        searches.append(counted("hold", 6))
        lines = trial_counts(searches)
        assert lines[0] == "setup D rise: 7.50 trials a search on average, at most 11, over 2 searches"
        assert lines[1] == "hold D rise: 6.00 trials a search on average, at most 6, over 1 searches"


def test_searches_are_written_with_their_guess_and_run(tmp_path):
    import csv
    from irlpi.char.run import write_searches
    path = write_searches(tmp_path / "char" / "tt" / "X.searches.csv", [counted("setup", 5, 3)], "char-tt-x")
    (row,) = csv.DictReader(open(path))
    assert row == {"kind": "setup", "pin": "D", "direction": "rise", "state": "0", "constrained_ps": "40",
                   "related_ps": "80", "result_ps": "12.345", "trials": "5", "neighbours": "3", "run": "char-tt-x"}
