import numpy as np
import pytest

from arntrack import spread_bench
from arntrack.measure import MeasureError


def copies(count, mean, sigma):
    """count values with exactly this mean and sample sigma."""
    offsets = np.linspace(-1.0, 1.0, count)
    return mean + sigma * offsets / np.std(offsets, ddof=1)


# known answers from printed tables: chi-square with 9 degrees of freedom, 3.325 and 16.919 at 5 %
# and 95 %; F with 9 and 9 degrees of freedom, 3.18 at 95 %

def test_sigma_interval_of_ten_copies():
    spread, low, high = spread_bench.sigma_interval(copies(10, 10.0, 1.0))
    assert spread == pytest.approx(0.1)
    assert low == pytest.approx(0.1 * (9 / 16.919) ** 0.5, rel=1e-3)
    assert high == pytest.approx(0.1 * (9 / 3.325) ** 0.5, rel=1e-3)


def test_ratio_interval_of_equal_spreads():
    ratio, low, high = spread_bench.ratio_interval(copies(10, 10.0, 1.0), copies(10, 5.0, 0.5))
    assert ratio == pytest.approx(1.0)
    assert low == pytest.approx(1 / 3.179 ** 0.5, rel=1e-3)
    assert high == pytest.approx(3.179 ** 0.5, rel=1e-3)


def test_64_copies_narrow_the_interval():
    _, low, high = spread_bench.ratio_interval(copies(64, 1.0, 0.01), copies(64, 1.0, 0.01))
    assert 0.75 < low < 0.85 and 1.2 < high < 1.3


# unequal inputs: swapping the two sets gives the reciprocal interval

def test_ratio_interval_of_unequal_sets_in_both_orders():
    wide, narrow = copies(30, 8.0, 0.08), copies(64, 2.0, 0.005)
    ratio, low, high = spread_bench.ratio_interval(wide, narrow)
    inverse, inverse_low, inverse_high = spread_bench.ratio_interval(narrow, wide)
    assert ratio == pytest.approx(4.0)
    assert low < ratio < high
    assert inverse == pytest.approx(1 / ratio)
    assert inverse_low == pytest.approx(1 / high)
    assert inverse_high == pytest.approx(1 / low)


def test_sigma_interval_widens_with_fewer_copies():
    _, few_low, few_high = spread_bench.sigma_interval(copies(8, 1.0, 0.01))
    _, many_low, many_high = spread_bench.sigma_interval(copies(64, 1.0, 0.01))
    assert few_low < many_low < 0.01 < many_high < few_high


# garbled input

@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan"), 1.2], [[1.0, 2.0], [1.5, 2.5]], [-1.0, -1.1]])
def test_sigma_interval_of_garbled_copies_raises(values):
    with pytest.raises(MeasureError):
        spread_bench.sigma_interval(values)


@pytest.mark.parametrize("first, second", [
    ([1.0, 1.1, float("inf")], [1.0, 1.1]),
    ([1.0, 1.1], [2.0, 2.0, 2.0]),
    ([1.0], [1.0, 1.1]),
])
def test_ratio_interval_of_garbled_copies_raises(first, second):
    with pytest.raises(MeasureError):
        spread_bench.ratio_interval(first, second)


def test_level_outside_zero_to_one_raises():
    with pytest.raises(ValueError):
        spread_bench.ratio_interval(copies(10, 1.0, 0.1), copies(10, 1.0, 0.1), level=90)
