from bisect import bisect_right
from dataclasses import dataclass

from irlpi.errors import IrlpiError


class OffTableError(IrlpiError):
    pass


@dataclass(frozen=True)
class Table:
    """An NLDM table; a one-dimensional table has an empty index_2 and a flat tuple of values."""
    index_1: tuple
    index_2: tuple
    values: tuple

    def __post_init__(self):
        _check_index("index_1", self.index_1)
        if not self.index_2:
            _check_row(1, self.values, len(self.index_1))
            return
        _check_index("index_2", self.index_2)
        if len(self.values) != len(self.index_1):
            raise IrlpiError(f"table has {len(self.values)} rows of values, not {len(self.index_1)}")
        for number, row in enumerate(self.values, 1):
            _check_row(number, row, len(self.index_2))

    def lookup(self, value_1, value_2=None):
        row, u = _interval(self.index_1, value_1, "index_1")
        if not self.index_2:
            if value_2 is not None:
                raise IrlpiError("a one-dimensional table takes one value")
            return (1 - u) * self.values[row] + u * self.values[row + 1]
        if value_2 is None:
            raise IrlpiError("a two-dimensional table takes two values")
        column, v = _interval(self.index_2, value_2, "index_2")
        low_low = self.values[row][column]
        low_high = self.values[row][column + 1]
        high_low = self.values[row + 1][column]
        high_high = self.values[row + 1][column + 1]
        return ((1 - u) * (1 - v) * low_low + (1 - u) * v * low_high
                + u * (1 - v) * high_low + u * v * high_high)


def _check_index(name, index):
    if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise IrlpiError(f"{name} must have two or more increasing points")


def _check_row(number, row, length):
    if len(row) != length:
        raise IrlpiError(f"values row {number} has {len(row)} numbers, not {length}")


def _interval(index, value, name):
    if value < index[0] or value > index[-1]:
        raise OffTableError(f"{name} {value:g} lies outside the table ({index[0]:g} to {index[-1]:g})")
    position = min(bisect_right(index, value) - 1, len(index) - 2)
    low, high = index[position], index[position + 1]
    return position, (value - low) / (high - low)
