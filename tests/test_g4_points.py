"""G4's points (signoff.g4_points_of): the family's fixed off-grid points inside the written index,
and a point of G4's own inside the last interval of every axis of the index, on the kit's indices
(make's 7x7 delay and 5x5 constraint indices, the CI sample's 3x3 blocks of them, 1-D pulse width
indices) and on an index that holds a fixed point's coordinates.  No ngspice, no OpenSTA."""
from types import SimpleNamespace

import pytest

from cellar_watch.liberty import TimingType as TT
from cellar_watch.signoff import arcs as A
from cellar_watch.signoff import g4_points_of

NS, PF = 1e-9, 1e-12

# the written indices (SI): make's full ones and the CI sample's 3x3 blocks of them
DELAY_7 = (tuple(v * NS for v in (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)),
           tuple(v * PF for v in (0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058)))
CONSTRAINT_5 = (tuple(v * NS for v in (0.01, 0.122474, 0.5, 0.8660254, 1.5)),) * 2
DELAY_3 = (tuple(v * NS for v in (0.0230506, 0.0531329, 0.122474)),
           tuple(v * PF for v in (0.00131895, 0.00347924, 0.00917788)))
CONSTRAINT_3 = (tuple(v * NS for v in (0.01, 0.122474, 0.5)),) * 2
PULSE_5 = (CONSTRAINT_5[0], None)
PULSE_3 = (CONSTRAINT_3[0], None)
# a 3x3 constraint index holding the fixed setup/hold and async point (0.25 ns, 0.1 ns) on its grid
ON_FIXED = (tuple(v * NS for v in (0.01, 0.25, 0.5)), tuple(v * NS for v in (0.01, 0.1, 0.5)))

DELAY_TYPES = (TT.RISING_EDGE, TT.FALLING_EDGE, TT.CLEAR, TT.PRESET)
CONSTRAINT_TYPES = (TT.SETUP_RISING, TT.HOLD_RISING, TT.RECOVERY_RISING, TT.REMOVAL_RISING,
                    TT.NON_SEQ_SETUP_RISING, TT.NON_SEQ_HOLD_RISING)
TWO_D = ([(tt, DELAY_7) for tt in DELAY_TYPES] + [(tt, DELAY_3) for tt in DELAY_TYPES]
         + [(tt, CONSTRAINT_5) for tt in CONSTRAINT_TYPES] + [(tt, CONSTRAINT_3) for tt in CONSTRAINT_TYPES])
ONE_D = [(TT.MIN_PULSE_WIDTH, PULSE_5), (TT.MIN_PULSE_WIDTH, PULSE_3)]
ALL = TWO_D + ONE_D + [(tt, ON_FIXED) for tt in CONSTRAINT_TYPES]


def arc_result(tt, index, pin="Q", related="CLK"):
    """What g4_points_of reads of a characterised arc: its arc (pin, timing_type) and index."""
    return SimpleNamespace(arc=SimpleNamespace(pin=pin, related_pin=related, timing_type=tt),
                           index_1=index[0], index_2=index[1])


def _axes(index):
    return tuple(ix for ix in index if ix is not None)


def _on_grid(x, ix):
    return any(abs(x - v) <= 1e-9 * abs(v) for v in ix)


def _well_inside_last(pt, axes):
    """Inside the last interval of every axis, a quarter of it or more from either end."""
    return all(ix[-2] + (ix[-1] - ix[-2]) / 4 <= x <= ix[-1] - (ix[-1] - ix[-2]) / 4 for x, ix in zip(pt, axes))


def _name(case):
    tt, index = case
    n = "x".join(str(len(ix)) for ix in _axes(index))
    return f"{tt.value}_{n}" + ("_on_fixed" if index is ON_FIXED else "")


@pytest.mark.parametrize("tt, index", TWO_D, ids=[_name(c) for c in TWO_D])
def test_every_2d_arc_gets_a_point_in_the_last_interval_of_both_axes(tt, index):
    i1, i2 = index
    pts = g4_points_of(arc_result(tt, index))
    assert any(i1[-2] < x < i1[-1] and i2[-2] < y < i2[-1] for x, y in pts), pts
    assert any(_well_inside_last(p, (i1, i2)) for p in pts), pts


@pytest.mark.parametrize("tt, index", ONE_D, ids=[_name(c) for c in ONE_D])
def test_every_1d_arc_gets_a_point_in_the_last_interval(tt, index):
    ix = index[0]
    pts = g4_points_of(arc_result(tt, index))
    assert all(len(p) == 1 for p in pts)
    assert any(ix[-2] < x < ix[-1] for (x,) in pts), pts
    assert any(_well_inside_last(p, (ix,)) for p in pts), pts


@pytest.mark.parametrize("tt, index", ALL, ids=[_name(c) for c in ALL])
def test_no_point_on_the_grid_and_every_point_inside(tt, index):
    axes = _axes(index)
    for p in g4_points_of(arc_result(tt, index)):
        assert len(p) == len(axes)
        for x, ix in zip(p, axes):
            assert ix[0] < x < ix[-1], (p, ix)
            assert not _on_grid(x, ix), (p, ix)


@pytest.mark.parametrize("tt, index", ALL, ids=[_name(c) for c in ALL])
def test_the_fixed_points_inside_the_index_are_kept_first(tt, index):
    axes = _axes(index)
    fixed = [p for p in A.g4_points(SimpleNamespace(timing_type=tt))
             if all(ix[0] < x < ix[-1] and not _on_grid(x, ix) for x, ix in zip(p, axes))]
    pts = g4_points_of(arc_result(tt, index))
    assert pts[:len(fixed)] == fixed
    assert len(pts) - len(fixed) <= 1          # G4's own point at most


def test_fixed_points_are_those_of_the_family():
    """On make's indices every fixed point of a family is inside: all of them kept."""
    cases = [(TT.RISING_EDGE, DELAY_7, A.G4_DELAY_POINTS), (TT.SETUP_RISING, CONSTRAINT_5, A.G4_SETUP_HOLD_POINTS),
             (TT.REMOVAL_RISING, CONSTRAINT_5, A.G4_ASYNC_POINTS), (TT.MIN_PULSE_WIDTH, PULSE_5, A.G4_PULSE_SLEWS)]
    for tt, index, fixed in cases:
        pts = g4_points_of(arc_result(tt, index))
        assert pts[:len(fixed)] == list(fixed), tt
        assert len(pts) == len(fixed) + 1, tt  # none of them in the last interval of every axis


@pytest.mark.parametrize("tt, index", ALL, ids=[_name(c) for c in ALL])
def test_points_depend_on_the_index_alone(tt, index):
    """The same family and index give the same points (whatever the pins, call after call), none
    twice."""
    pts = g4_points_of(arc_result(tt, index))
    assert len(set(pts)) == len(pts)
    assert g4_points_of(arc_result(tt, index, pin="RESET_B", related="SET_B")) == pts
    copy = tuple(None if ix is None else tuple(ix) for ix in index)
    assert g4_points_of(arc_result(tt, copy)) == pts


def test_a_fixed_point_on_the_grid_is_dropped():
    """(0.25 ns, 0.1 ns) is on ON_FIXED's grid: not a G4 point there; the last-interval point is."""
    pts = g4_points_of(arc_result(TT.SETUP_RISING, ON_FIXED))
    assert all(not (abs(x - 0.25 * NS) < 1e-18 and abs(y - 0.1 * NS) < 1e-18) for x, y in pts)
    assert any(_well_inside_last(p, ON_FIXED) for p in pts)


def test_the_last_point_is_off_the_diagonal_of_equal_axes():
    """On a constraint index whose two axes are equal, G4's own point has two different
    coordinates: a deck that swapped the related and the constrained transition would move it."""
    (x, y), = [p for p in g4_points_of(arc_result(TT.SETUP_RISING, CONSTRAINT_5)) if _well_inside_last(p, CONSTRAINT_5)]
    assert abs(x - y) >= (CONSTRAINT_5[0][-1] - CONSTRAINT_5[0][-2]) / 10


@pytest.mark.parametrize("tt, index, added", [(TT.RISING_EDGE, DELAY_3, 1), (TT.SETUP_RISING, CONSTRAINT_3, 1),
                                              (TT.RECOVERY_RISING, CONSTRAINT_3, 1), (TT.MIN_PULSE_WIDTH, PULSE_3, 0)],
                         ids=["delay", "setup_hold", "async", "pulse"])
def test_the_ci_block_adds_one_point_only_where_no_fixed_point_lies_in_the_last_intervals(tt, index, added):
    """The CI sample's 3x3 blocks: one point more for each 2-D arc; the 1-D pulse index's fixed
    0.25 ns already lies in its last interval (0.122..0.5 ns): none more (each point is an
    independent ngspice run, a constraint point a search)."""
    axes = _axes(index)
    pts = g4_points_of(arc_result(tt, index))
    fixed = [p for p in A.g4_points(SimpleNamespace(timing_type=tt))
             if all(ix[0] < x < ix[-1] for x, ix in zip(p, axes))]
    assert len(pts) == len(fixed) + added


def test_an_index_without_an_interval_has_no_point():
    with pytest.raises(ValueError, match="no G4 point"):
        g4_points_of(arc_result(TT.MIN_PULSE_WIDTH, ((0.1 * NS,), None)))
