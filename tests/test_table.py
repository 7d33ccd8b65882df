import pytest

from irlpi.errors import IrlpiError
from irlpi.liberty.table import OffTableError, Table

# every corner different, and not a plane, so a swapped axis or weight shows
TABLE = Table((5.0, 10.0, 20.0), (1.0, 2.0, 4.0),
              ((10.0, 13.0, 19.0),
               (12.0, 17.0, 26.0),
               (15.0, 22.0, 40.0)))
WIDTH = Table((5.0, 40.0, 320.0), (), (37.0, 42.0, 103.0))


def bilinear(x0, x1, y0, y1, q00, q01, q10, q11, x, y):
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return q00 * (1 - u) * (1 - v) + q01 * (1 - u) * v + q10 * u * (1 - v) + q11 * u * v


def test_grid_points_are_exact():
    assert TABLE.lookup(10.0, 2.0) == 17.0
    assert TABLE.lookup(20.0, 4.0) == 40.0
    assert TABLE.lookup(5.0, 1.0) == 10.0


def test_off_grid_in_both_axes():
    assert TABLE.lookup(7.0, 1.5) == pytest.approx(bilinear(5, 10, 1, 2, 10, 13, 12, 17, 7.0, 1.5), rel=1e-6, abs=0)


def test_last_interval_of_both_axes():
    expected = bilinear(10, 20, 2, 4, 17, 26, 22, 40, 17.0, 3.5)
    assert TABLE.lookup(17.0, 3.5) == pytest.approx(expected, rel=1e-6, abs=0)
    assert expected == pytest.approx(31.975, rel=1e-6, abs=0)


def test_one_dimension_is_linear():
    assert WIDTH.lookup(40.0) == 42.0
    assert WIDTH.lookup(320.0) == 103.0
    assert WIDTH.lookup(12.0) == pytest.approx(38.0, rel=1e-6, abs=0)
    assert WIDTH.lookup(250.0) == pytest.approx(42.0 + 61.0 * 0.75, rel=1e-6, abs=0)


def test_outside_is_an_error():
    with pytest.raises(OffTableError):
        TABLE.lookup(20.01, 2.0)
    with pytest.raises(OffTableError):
        TABLE.lookup(10.0, 0.99)
    with pytest.raises(OffTableError):
        WIDTH.lookup(4.99)


def test_dimensions_must_match_the_lookup():
    with pytest.raises(IrlpiError, match="takes one value"):
        WIDTH.lookup(40.0, 2.0)
    with pytest.raises(IrlpiError, match="takes two values"):
        TABLE.lookup(10.0)


def test_malformed_table_is_refused():
    with pytest.raises(Exception):
        Table((5.0, 5.0), (1.0, 2.0), ((1, 2), (3, 4)))
    with pytest.raises(Exception):
        Table((5.0, 10.0), (1.0, 2.0), ((1, 2),))
    with pytest.raises(Exception):
        Table((5.0, 10.0, 20.0), (), (1, 2))
