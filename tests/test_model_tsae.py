import math

import pytest

from model import tsae


def parts(current=20e-6, c_rbl=100e-15, trip=0.5, handover=0.3e-9, wordline=0.4e-9, sigma=0.2e-6,
          lag=0.1e-9, trip_sigma=0.0):
    """A replica whose cell current does not depend on the drop and whose handover takes the
    same time at every slope."""
    table = [(1e7, handover), (1e11, handover)]
    return {
        "wordline": wordline,
        "cell_lag": lag,
        "cell_drops": [0.0, 0.5, 1.0],
        "cell_currents": [current] * 3,
        "cell_sigmas": [sigma] * 3,
        "trip": {1: trip, 2: trip},
        "trip_sigma": trip_sigma,
        "c_off_cell": 0.0,
        "c_rbl": {1: c_rbl, 2: c_rbl},
        "handover": {1: table, 2: table},
    }


def test_fall_time_at_constant_current():
    # 100 fF x 0.5 V / (4 x 20 uA) = 0.625 ns
    assert tsae.fall_time(4, 100e-15, 0.5, [0, 1], [20e-6, 20e-6]) == pytest.approx(0.625e-9)


def test_fall_time_follows_a_falling_current():
    # current falling linearly from 20 to 10 uA over 1 V: C/n x ln(2) / (10 uA/V)
    fall = tsae.fall_time(1, 100e-15, 1.0, [0, 1], [20e-6, 10e-6])
    assert fall == pytest.approx(100e-15 * math.log(2) / 10e-6, rel=1e-6)
    assert fall > tsae.fall_time(1, 100e-15, 1.0, [0, 1], [20e-6, 20e-6])


@pytest.mark.parametrize("drops, currents", [
    ([0.0, 1.0], [20e-6, -1e-6]),
    ([0.1, 1.0], [20e-6, 20e-6]),
    ([0.0], [20e-6]),
    ([0.0, 1.0, 0.5], [20e-6] * 3),
    ([0.0, 1.0], [20e-6, float("nan")]),
])
def test_garbled_cell_current_raises(drops, currents):
    with pytest.raises(ValueError):
        tsae.fall_time(1, 100e-15, 0.5, drops, currents)


def test_trip_beyond_the_measured_current_raises():
    with pytest.raises(ValueError):
        tsae.fall_time(1, 100e-15, 1.2, [0, 1], [20e-6, 20e-6])


def test_handover_interpolates_in_log_slope():
    table = [(1e8, 1.0e-9), (1e10, 0.2e-9)]
    assert tsae.handover_delay(1e9, table) == pytest.approx(0.6e-9)
    assert tsae.handover_delay(1e8, table) == pytest.approx(1.0e-9)
    with pytest.raises(ValueError):
        tsae.handover_delay(2e10, table)
    # a little slower than the slowest ramp: quasi-static, at the slowest ramp's delay
    assert tsae.handover_delay(0.7e8, table) == pytest.approx(1.0e-9)
    with pytest.raises(ValueError):
        tsae.handover_delay(0.4e8, table)
    with pytest.raises(ValueError):
        tsae.handover_delay(1e9, [(1e10, 0.2e-9), (1e8, 1.0e-9)])


def test_tsae_adds_wordline_two_falls_and_two_handovers():
    # 0.4 + 2 x (0.1 + 100 fF x 0.5 V / (n x 20 uA) + 0.3) ns
    for count in (1, 4, 8):
        expected = 0.4e-9 + 2 * (0.1e-9 + 100e-15 * 0.5 / (count * 20e-6) + 0.3e-9)
        assert tsae.tsae_mean(count, parts()) == pytest.approx(expected)
    assert tsae.tsae_mean(1, parts()) > tsae.tsae_mean(8, parts())


def test_spread_follows_one_over_root_n_m():
    # bitline part alone: sigma/mean of T_SAE = sigma_I / I / sqrt(n m)
    bare = parts(handover=0.0, wordline=0.0, sigma=0.4e-6, lag=0.0)
    for count in (1, 4, 8):
        expected = 0.4e-6 / 20e-6 / math.sqrt(count * 2)
        assert tsae.tsae_sigma_over_mean(count, bare) == pytest.approx(expected, rel=1e-3)
    # fixed delays dilute it
    assert tsae.tsae_sigma_over_mean(4, parts(sigma=0.4e-6)) < tsae.tsae_sigma_over_mean(4, bare)


def test_trip_spread_adds_in_quadrature():
    # 10 mV at n x 20 uA / 100 fF moves each stage's crossing by 10 mV / (n x 0.2 V/ns)
    base = parts(sigma=0.0, trip_sigma=0.01)
    for count in (1, 8):
        stage = 0.01 / (count * 20e-6 / 100e-15)
        expected = math.sqrt(2) * stage / tsae.tsae_mean(count, base)
        assert tsae.tsae_sigma_over_mean(count, base) == pytest.approx(expected, rel=1e-6)
    both = parts(sigma=0.4e-6, trip_sigma=0.01)
    cells = parts(sigma=0.4e-6)
    assert tsae.tsae_sigma_over_mean(4, both) > tsae.tsae_sigma_over_mean(4, cells)


def test_off_cells_slow_the_slow_codes():
    # seven off-cells of 2 fF at code 0 and none at code 7
    loaded = parts()
    loaded["c_off_cell"] = 2e-15
    assert tsae.sub_bitline_capacitance(1, loaded, 1) == pytest.approx(114e-15)
    assert tsae.sub_bitline_capacitance(8, loaded, 1) == pytest.approx(100e-15)
    assert tsae.tsae_mean(1, loaded) > tsae.tsae_mean(1, parts())
    assert tsae.tsae_mean(8, loaded) == pytest.approx(tsae.tsae_mean(8, parts()))
