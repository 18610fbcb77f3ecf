"""Bisection is a pure function of a probe: bracket first, then to an absolute tolerance."""
import pytest

from cellar_watch.runs.bisect import BracketError, ProbeResult, bisect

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
