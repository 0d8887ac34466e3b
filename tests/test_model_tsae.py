import math

import numpy as np
import pytest

from model import tsae


def turn_on(current, lag=0.0, off=None, end=50e-9):
    """On-cells that switch to their full current at the lag after their wordline's 50 % point,
    and off-cells that draw off(t) A each, on a 1 ps grid."""
    time = np.arange(-0.1e-9, end, 1e-12)
    on = np.where(time >= lag, current, 0.0)
    return {"time": time.tolist(), "on": on.tolist(),
            "off": (off(time) if off else np.zeros_like(time)).tolist()}


def parts(current=20e-6, c_rbl=100e-15, trip=0.5, handover=0.3e-9, wordline=0.4e-9, sigma=0.2e-6,
          lag=0.1e-9, trip_sigma=0.0, off=None, c_inner=2e-15, vdd=1.8, start_sigma=0.0):
    """A replica whose cell current does not depend on the drop and whose handover takes the
    same time at every slope."""
    table = [(1e7, handover), (1e11, handover)]
    return {
        "vdd": vdd,
        "wordline": wordline,
        "turn_on": turn_on(current, lag, off),
        "c_inner": c_inner,
        "cell_drops": [0.0, 0.5, 1.0],
        "cell_currents": [current] * 3,
        "cell_sigmas": [sigma] * 3,
        "trip": {1: trip, 2: trip},
        "trip_sigma": trip_sigma,
        "start_sigma": start_sigma,
        "c_rbl": {1: c_rbl, 2: c_rbl},
        "handover": {1: table, 2: table},
    }


def test_fall_at_constant_current():
    # the lag, then 100 fF x 0.5 V / (4 x 20 uA) = 0.625 ns
    fall, slope = tsae.stage_fall(4, parts(), 1)
    assert fall == pytest.approx(0.1e-9 + 0.625e-9, abs=2e-12)
    assert slope == pytest.approx(4 * 20e-6 / 100e-15)


def test_fall_follows_a_falling_current():
    # current falling linearly from 20 to 10 uA over 1 V: C/n x ln(2) / (10 uA/V)
    falling = parts(trip=1.0, lag=0.0)
    falling["cell_drops"] = [0.0, 1.0]
    falling["cell_currents"] = [20e-6, 10e-6]
    fall, _ = tsae.stage_fall(1, falling, 1)
    assert fall == pytest.approx(100e-15 * math.log(2) / 10e-6, rel=1e-3)
    assert fall > tsae.stage_fall(1, parts(trip=1.0, lag=0.0), 1)[0]


@pytest.mark.parametrize("drops, currents", [
    ([0.0, 1.0], [20e-6, -1e-6]),
    ([0.1, 1.0], [20e-6, 20e-6]),
    ([0.0], [20e-6]),
    ([0.0, 1.0, 0.5], [20e-6] * 3),
    ([0.0, 1.0], [20e-6, float("nan")]),
])
def test_garbled_cell_current_raises(drops, currents):
    garbled = parts()
    garbled["cell_drops"], garbled["cell_currents"] = drops, currents
    with pytest.raises(ValueError):
        tsae.stage_fall(1, garbled, 1)


def test_trip_beyond_the_measured_current_raises():
    with pytest.raises(ValueError):
        tsae.stage_fall(1, parts(trip=1.2), 1)


def test_garbled_turn_on_raises():
    backwards = parts()
    backwards["turn_on"]["time"] = backwards["turn_on"]["time"][::-1]
    with pytest.raises(ValueError):
        tsae.stage_fall(1, backwards, 1)
    dead = parts(current=0.0)
    dead["cell_currents"] = [20e-6] * 3
    with pytest.raises(ValueError):
        tsae.stage_fall(1, dead, 1)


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
        # each on-cell step is a 1 ps ramp in the table, which adds 0.5 ps a stage
        assert tsae.tsae_mean(count, parts()) == pytest.approx(expected, abs=2e-12)
    assert tsae.tsae_mean(1, parts()) > tsae.tsae_mean(8, parts())


def test_spread_follows_one_over_root_n_m():
    # bitline part alone: sigma/mean of T_SAE = sigma_I / I / sqrt(n m)
    bare = parts(handover=0.0, wordline=0.0, sigma=0.4e-6, lag=0.0)
    for count in (1, 4, 8):
        expected = 0.4e-6 / 20e-6 / math.sqrt(count * 2)
        assert tsae.tsae_sigma_over_mean(count, bare) == pytest.approx(expected, rel=5e-3)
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


def test_off_cells_draw_charge_at_the_start_of_the_fall():
    # seven off-cells at code 0 each draw 10 uA for 0.1 ns, 1 fC in all, well below the 2 fF x
    # 1.8 V that their inner nodes could hold: 7 fC of the 50 fC that the fall needs
    def pulse(time):
        return np.where((time >= 0) & (time < 0.1e-9), 10e-6, 0.0)
    drawing = parts(off=pulse, lag=0.0)
    fall, _ = tsae.stage_fall(1, drawing, 1)
    assert fall == pytest.approx((50e-15 - 7e-15) / 20e-6, rel=1e-3)
    assert tsae.tsae_mean(1, drawing) < tsae.tsae_mean(1, parts(lag=0.0))
    # no off-cells at code 7
    assert tsae.tsae_mean(8, drawing) == pytest.approx(tsae.tsae_mean(8, parts(lag=0.0)), rel=1e-6)


def test_off_cells_give_charge_back_below_their_inner_nodes():
    # A supply of 1 V and a trip drop of 0.9 V. The off-cells fill at once: Q = C_q (VDD - dV) with
    # dV = 7 Q / C_RBL, so Q = C_q VDD / (1 + 7 C_q / C_RBL). From there each inner node follows the
    # sub-bitline, and the on-cell pulls C_RBL + 7 C_q.
    def flood(time):
        return np.where((time >= 0) & (time < 0.02e-9), 1e-3, 0.0)
    c_rbl, c_inner = 100e-15, 2e-15
    following = parts(off=flood, lag=0.0, vdd=1.0, trip=0.9, c_inner=c_inner, c_rbl=c_rbl)
    charge = c_inner * 1.0 / (1 + 7 * c_inner / c_rbl)
    start = 7 * charge / c_rbl
    expected = (0.9 - start) * (c_rbl + 7 * c_inner) / 20e-6
    fall, slope = tsae.stage_fall(1, following, 1)
    assert fall == pytest.approx(expected, rel=2e-3)
    assert slope == pytest.approx(20e-6 / (c_rbl + 7 * c_inner), rel=1e-3)


def test_start_path_spread_adds_once():
    # 10 ps of start path spread alone, over the mean T_SAE
    base = parts(sigma=0.0, start_sigma=10e-12)
    for count in (1, 8):
        assert tsae.tsae_sigma_over_mean(count, base) == pytest.approx(10e-12 / tsae.tsae_mean(count, base), rel=1e-6)


def test_off_cells_spread_their_draw():
    # off-cells drawing 1 fC each over 0.1 ns spread like on-cells, so code 0 spreads more with them
    def pulse(time):
        return np.where((time >= 0) & (time < 0.1e-9), 10e-6, 0.0)
    drawing = parts(off=pulse, lag=0.0, sigma=0.4e-6)
    bare = parts(lag=0.0, sigma=0.4e-6)
    on_only = tsae.tsae_sigma_over_mean(1, bare) * tsae.tsae_mean(1, bare)
    with_off = tsae.tsae_sigma_over_mean(1, drawing) * tsae.tsae_mean(1, drawing)
    # each stage: the on-cell's sigma over its current times its fall, and the seven off-cells'
    # 7 fC with a relative sigma of 0.02 / sqrt(7), over the on-cell's 20 uA
    fall = (50e-15 - 7e-15) / 20e-6
    on_part = 0.02 * fall
    off_part = 0.02 / math.sqrt(7) * 7e-15 / 20e-6
    assert with_off == pytest.approx(math.sqrt(2 * (on_part ** 2 + off_part ** 2)), rel=0.01)
    assert on_only == pytest.approx(math.sqrt(2) * 0.02 * 50e-15 / 20e-6, rel=0.01)
