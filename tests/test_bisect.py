"""Bisection is a pure function of a probe: bracket first, then to an absolute tolerance."""
import pytest

from cellar_watch.sim.bisect import BracketError, ProbeResult, bisect

PS = 1e-12


def threshold_probe(setup):
    calls = []

    def probe(x):
        calls.append(x)
        return ProbeResult(x >= setup, x)
    return probe, calls


def test_converges_to_tolerance_on_the_passing_side():
    probe, calls = threshold_probe(123.4 * PS)
    r = bisect(probe, 1000 * PS, -500 * PS, 1 * PS)
    assert r.finding is None
    assert 123.4 * PS <= r.value <= 124.4 * PS      # never optimistic, within 1 ps
    assert r.transients == len(calls) == len(r.trail)
    assert calls[:2] == [1000 * PS, -500 * PS]      # the bracket is checked first


def test_fails_when_relaxed_is_a_finding_not_a_number():
    r = bisect(lambda x: ProbeResult(False, x, why="no capture"), 1e-9, -1e-9, PS)
    assert r.value is None and r.finding.startswith("does not latch")
    assert len(r.trail) == 1


def test_passes_on_wrong_side_is_a_finding():
    r = bisect(lambda x: ProbeResult(True, x), 1e-9, -1e-9, PS)
    assert r.value is None and "wrong side" in r.finding


def test_bad_bracket_and_tolerance():
    probe, _ = threshold_probe(0.0)
    with pytest.raises(BracketError):
        bisect(probe, -1e-9, 1e-9, PS)
    with pytest.raises(BracketError):
        bisect(probe, 1e-9, -1e-9, 0.0)


@pytest.mark.parametrize("guess", [0.37, 0.40, 0.30, 0.95, -0.45, 0.371])
def test_a_guess_gives_the_same_answer(guess):
    """A narrowed bracket around a guess (near or far, above or below) ends where the full
    bisection ends, to within the tolerance."""
    threshold = 0.3712345

    def probe(x):
        return ProbeResult(x >= threshold, x)
    full = bisect(probe, 1.0, -0.5, 1e-3)
    g = bisect(probe, 1.0, -0.5, 1e-3, guess=guess, spread=0.01)
    assert abs(g.value - full.value) <= 1e-3 and g.value >= threshold
    if abs(guess - threshold) < 0.01:
        assert g.transients < full.transients


def test_a_guess_never_skips_the_latch_check():
    r = bisect(lambda x: ProbeResult(True, x), 1.0, -0.5, 1e-3, guess=0.2, spread=0.01)
    assert r.value is None and "wrong side" in r.finding
