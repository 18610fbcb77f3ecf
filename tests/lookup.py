"""The tests' own table lookup, written apart from OpenSTA (which they check): linear and
bilinear interpolation inside a Liberty table's grid, and the check that a table and its query
points can tell a wrong interval or swapped axes from the right lookup (tests/test_sta.py and
tests/test_sta_async.py)."""

APART = 5e-3  # ns: what a wrong interval or swapped axes must change at every query point


def _interval(axis, x):
    """The interval [axis[i], axis[i + 1]] holding x (the last one for x on its upper end)."""
    return max(k for k in range(len(axis) - 1) if axis[k] <= x)


def _in_segment(x_axis, values, x, i):
    t = (x - x_axis[i]) / (x_axis[i + 1] - x_axis[i])
    return (1 - t) * values[i] + t * values[i + 1]


def _in_cell(x_axis, y_axis, table, x, y, i, j):
    """The bilinear surface through the corners of cell (i, j) at (x, y), x and y anywhere."""
    tx = (x - x_axis[i]) / (x_axis[i + 1] - x_axis[i])
    ty = (y - y_axis[j]) / (y_axis[j + 1] - y_axis[j])
    return ((1 - tx) * (1 - ty) * table[i][j] + tx * (1 - ty) * table[i + 1][j]
            + (1 - tx) * ty * table[i][j + 1] + tx * ty * table[i + 1][j + 1])


def linear(x_axis, values, x):
    """1-D table value at x inside the grid, from the two ends of the interval holding it."""
    return _in_segment(x_axis, values, x, _interval(x_axis, x))


def bilinear(x_axis, y_axis, table, x, y):
    """Table value at (x, y), both inside the grid: x on index_1, y on index_2, from the corners
    of the cell holding the point (as OpenSTA interpolates)."""
    return _in_cell(x_axis, y_axis, table, x, y, _interval(x_axis, x), _interval(y_axis, y))


def assert_tables_tell_apart(x_axis, y_axis, table, points, apart=APART):
    """The four corners of every cell differ (diagonals included); the points are off the grid on
    both axes and reach the first and the last interval of each; at every point the cell of any
    other interval, or the two axes swapped, give a value at least ``apart`` away."""
    for i in range(len(x_axis) - 1):
        for j in range(len(y_axis) - 1):
            corners = (table[i][j], table[i + 1][j], table[i][j + 1], table[i + 1][j + 1])
            assert len(set(corners)) == 4, (i, j, corners)
    assert all(x not in x_axis and y not in y_axis for x, y in points)
    for k, axis in enumerate((x_axis, y_axis)):
        assert {_interval(axis, p[k]) for p in points} == {0, len(axis) - 2}
    assert any(_interval(x_axis, x) == len(x_axis) - 2 and _interval(y_axis, y) == len(y_axis) - 2 for x, y in points)
    for x, y in points:
        want = bilinear(x_axis, y_axis, table, x, y)
        others = [_in_cell(x_axis, y_axis, table, x, y, i, j) for i in range(len(x_axis) - 1)
                  for j in range(len(y_axis) - 1) if (i, j) != (_interval(x_axis, x), _interval(y_axis, y))]
        # swapped: y looked up on index_1 and x on index_2 (off an axis: its end cell, extrapolated)
        i = max((k for k in range(len(x_axis) - 1) if x_axis[k] <= y), default=0)
        j = max((k for k in range(len(y_axis) - 1) if y_axis[k] <= x), default=0)
        others.append(_in_cell(x_axis, y_axis, table, y, x, i, j))
        assert all(abs(o - want) >= apart for o in others), (x, y, want, others)


def assert_bilinear_reference(x_axis, y_axis, table):
    """bilinear() gives the table on the grid, the mean of a cell's corners at its centre and the
    mean of two neighbours halfway along an axis."""
    def near(a, b):
        return abs(a - b) <= 1e-12
    n, m = len(x_axis), len(y_axis)
    for i in range(n):
        for j in range(m):
            assert near(bilinear(x_axis, y_axis, table, x_axis[i], y_axis[j]), table[i][j]), (i, j)
    for i in range(n - 1):
        xm = (x_axis[i] + x_axis[i + 1]) / 2
        for j in range(m - 1):
            ym = (y_axis[j] + y_axis[j + 1]) / 2
            corners = table[i][j] + table[i + 1][j] + table[i][j + 1] + table[i + 1][j + 1]
            assert near(bilinear(x_axis, y_axis, table, xm, ym), corners / 4), (i, j)
        for j in range(m):
            assert near(bilinear(x_axis, y_axis, table, xm, y_axis[j]), (table[i][j] + table[i + 1][j]) / 2), (i, j)
