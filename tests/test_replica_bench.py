import numpy as np
import pytest

from arntrack import measure, replica_bench
from arntrack.measure import MeasureError


# a + b/n fit

def test_fit_recovers_a_and_b_over_the_eight_codes():
    counts = np.arange(1, 9)
    a, b = measure.fit_inverse(counts, 1.2e-9 + 6.66e-9 / counts)
    assert a == pytest.approx(1.2e-9, rel=1e-9)
    assert b == pytest.approx(6.66e-9, rel=1e-9)


def test_fit_of_a_falling_share_gives_a_negative_b():
    counts = np.arange(1, 9)
    a, b = measure.fit_inverse(counts, 3.0 - 0.5 / counts)
    assert (a, b) == (pytest.approx(3.0), pytest.approx(-0.5))


def test_fit_is_least_squares_over_noisy_points():
    counts = np.array([1.0, 2.0, 4.0])
    values = np.array([3.1, 1.9, 1.6])
    a, b = measure.fit_inverse(counts, values)
    design = np.column_stack([np.ones(3), 1 / counts])
    expected, *_ = np.linalg.lstsq(design, values, rcond=None)
    assert (a, b) == (pytest.approx(expected[0]), pytest.approx(expected[1]))


@pytest.mark.parametrize("counts, values", [
    ([1, 2, 3], [1.0, 2.0]),
    ([1], [1.0]),
    ([2, 2, 2], [1.0, 1.0, 1.0]),
    ([0, 1, 2], [1.0, 2.0, 3.0]),
    ([1, 2, 3], [1.0, float("nan"), 3.0]),
    ([], []),
])
def test_fit_of_short_mismatched_or_garbled_input_raises(counts, values):
    with pytest.raises(MeasureError):
        measure.fit_inverse(counts, values)


# supply charge

def test_charge_of_a_current_pulse_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    current = np.array([0.0, 1e-3, 1e-3, 0.0])
    assert measure.charge(time, current, 0.5e-9, 2.5e-9) == pytest.approx(1.75e-12)


def test_charge_keeps_the_sign_of_the_current():
    time = np.array([0.0, 1e-9])
    assert measure.charge(time, np.array([-2e-3, -2e-3]), 0, 1e-9) == pytest.approx(-2e-12)


@pytest.mark.parametrize("start, stop", [(1e-9, 0.5e-9), (0.5e-9, 5e-9), (-1e-9, 0.5e-9)])
def test_charge_over_a_bad_window_raises(start, stop):
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasureError):
        measure.charge(time, np.zeros(3), start, stop)


# the replica bench's reading of one code

VDD = 1.8
EVENTS_NS = {"start": 3.3, "wl1": 3.6, "trip1": 4.3, "wl2": 4.5, "trip2": 5.3, "sae": 5.45}


def code_waves(code=6, rbl_low=0.02):
    time = np.linspace(0, 30e-9, 30001)
    ns = time * 1e9
    waves = {"time": time}
    names = replica_bench.probes(code)
    for key, event in EVENTS_NS.items():
        waves[f"v({names[key]})"] = VDD * np.clip((ns - event) / 0.02 + 0.5, 0, 1)
    waves[f"v({names['sae']})"] *= ns < 10.0
    waves[f"v({names['pre_b']})"] = VDD * (ns < 9.8)
    waves[f"v({names['rbl1']})"] = np.where((ns > 3.6) & (ns < 10), rbl_low, VDD)
    waves[f"v({names['rbl2']})"] = np.where((ns > 4.5) & (ns < 10), VDD - 0.1 * (ns - 4.5), VDD)
    return waves


def test_code_timing_reads_tsae_bitline_part_and_restore():
    row = replica_bench.code_timing(code_waves(), 6, VDD)
    assert row["tsae"] == pytest.approx(2.15e-9, abs=1e-12)
    assert row["bitline"] == pytest.approx(1.7e-9, abs=1e-12)
    assert row["rbl_min"] == pytest.approx(0.02)
    assert row["sae_off"] == pytest.approx(0.2e-9, abs=2e-12)
    assert row["rbl1_trip"] == pytest.approx(0.02)
    assert row["rbl1_floor"] == pytest.approx(0.02)
    assert row["rbl2_trip"] == pytest.approx(VDD - 0.08, abs=1e-3)
    assert row["rbl2_floor"] == pytest.approx(VDD - 0.1 * (10 - 4.5), abs=1e-3)


def test_code_timing_with_stage_one_never_tripping_raises():
    waves = code_waves()
    waves[f"v({replica_bench.probes(6)['trip1']})"][:] = 0.0
    with pytest.raises(MeasureError):
        replica_bench.code_timing(waves, 6, VDD)


def test_code_timing_with_sae_before_stage_two_raises():
    waves = code_waves()
    names = replica_bench.probes(6)
    time = waves["time"]
    waves[f"v({names['sae']})"] = VDD * np.clip((time * 1e9 - 4.0) / 0.02 + 0.5, 0, 1)
    with pytest.raises(MeasureError):
        replica_bench.code_timing(waves, 6, VDD)


def test_code_timing_with_a_missing_vector_raises():
    waves = code_waves()
    del waves[f"v({replica_bench.probes(6)['trip2']})"]
    with pytest.raises(MeasureError):
        replica_bench.code_timing(waves, 6, VDD)


def test_figures_fit_shares_and_minimum():
    counts = np.arange(1, 9)
    rows = {}
    for code in range(8):
        tsae = (1.0 + 7.0 / counts[code]) * 1e-9
        rows[code] = {"tsae": tsae, "bitline": 0.8 * tsae, "rbl_min": -0.01 * code, "sae_off": 0.2e-9,
                      "rbl1_trip": 0.8 + 0.01 * code, "rbl1_floor": 0.3 - 0.01 * code,
                      "rbl2_trip": 0.9 + 0.01 * code, "rbl2_floor": 0.4 - 0.01 * code}
    figures = replica_bench.figures(rows, 0.8)
    assert figures["fit_a_ns"] == pytest.approx(1.0)
    assert figures["fit_b_ns"] == pytest.approx(7.0)
    assert figures["tsae_code6_ns"] == pytest.approx(2.0)
    assert figures["tracking_share_pct"] == pytest.approx(50.0)
    assert figures["bitline_share_pct"] == pytest.approx(80.0)
    assert figures["rbl_min_v"] == pytest.approx(-0.07)
    assert figures["replica_energy_pj"] == 0.8
    assert figures["rbl1_trip_code6_v"] == pytest.approx(0.86)
    assert figures["rbl1_floor_code7_v"] == pytest.approx(0.23)
    assert figures["rbl2_trip_code7_v"] == pytest.approx(0.97)
    assert figures["rbl2_floor_code6_v"] == pytest.approx(0.34)
