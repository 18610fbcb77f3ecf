"""The stimulus follows the header: full ramp = slew / (upper - lower); events at the threshold crossing."""
import pytest

from cellar_watch.decks.stimulus import Edge, Thresholds, pwl

TH = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


def test_full_ramp_from_slew_thresholds():
    assert TH.full_ramp(0.6e-9, "rise") == pytest.approx(1.0e-9)
    th = Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9, 1.0)
    assert th.full_ramp(0.8e-9, "fall") == pytest.approx(1.0e-9)


@pytest.mark.parametrize("rf,init", [("rise", 0.0), ("fall", 1.8)])
def test_event_time_is_the_threshold_crossing(rf, init):
    pts = pwl([Edge(5e-9, rf, 0.3e-9)], 1.8, init, TH)
    (t0, v0), (t1, v1) = pts[1], pts[2]
    t_cross = t0 + (0.9 - v0) / (v1 - v0) * (t1 - t0)
    assert t_cross == pytest.approx(5e-9, abs=1e-18)
    # 20 % to 80 % takes the slew
    t20 = t0 + (0.36 - v0) / (v1 - v0) * (t1 - t0)
    t80 = t0 + (1.44 - v0) / (v1 - v0) * (t1 - t0)
    assert abs(t80 - t20) == pytest.approx(0.3e-9)


def test_overlapping_edges_are_refused():
    with pytest.raises(ValueError, match="before the previous corner"):
        pwl([Edge(1e-9, "rise", 1e-9), Edge(1.5e-9, "fall", 1e-9)], 1.8, 0.0, TH)


def test_edge_that_does_not_change_the_level_is_refused():
    with pytest.raises(ValueError, match="does not change"):
        pwl([Edge(1e-9, "fall", 1e-10)], 1.8, 0.0, TH)
