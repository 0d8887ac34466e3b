import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from arntrack import measure, trim_bench
from arntrack.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"


# crossing

def ramp():
    """0 V at 0 ns to 1 V at 1 ns, back to 0 V at 3 ns."""
    return np.array([0.0, 1e-9, 3e-9]), np.array([0.0, 1.0, 0.0])


def test_crossing_on_the_rising_edge():
    time, wave = ramp()
    assert measure.crossing(time, wave, 0.25, "rise") == pytest.approx(0.25e-9)


def test_crossing_on_the_falling_edge():
    time, wave = ramp()
    assert measure.crossing(time, wave, 0.25, "fall") == pytest.approx(2.5e-9)


def test_crossing_takes_the_first_of_two_pulses_and_the_second_after_it():
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    wave = np.array([0, 1, 0, 0, 1, 0.0])
    assert measure.crossing(time, wave, 0.5, "rise") == pytest.approx(0.5e-9)
    assert measure.crossing(time, wave, 0.5, "rise", after=2e-9) == pytest.approx(3.5e-9)


def test_crossing_after_an_instant_between_points():
    time, wave = ramp()
    assert measure.crossing(time, wave, 0.75, "fall", after=1.2e-9) == pytest.approx(1.5e-9)
    with pytest.raises(MeasureError):
        measure.crossing(time, wave, 0.25, "rise", after=0.5e-9)


@pytest.mark.parametrize("level, edge", [(1.5, "rise"), (-0.5, "fall")])
def test_crossing_that_never_happens_raises(level, edge):
    time, wave = ramp()
    with pytest.raises(MeasureError):
        measure.crossing(time, wave, level, edge)


@pytest.mark.parametrize("time, wave", [
    ([0.0, 1e-9, 2e-9], [0.0, math.nan, 1.0]),
    ([0.0, 1e-9], [0.0, 0.5, 1.0]),
    ([0.0, 2e-9, 1e-9], [0.0, 0.5, 1.0]),
    ([0.0], [0.0]),
])
def test_crossing_of_a_garbled_trace_raises(time, wave):
    with pytest.raises(MeasureError):
        measure.crossing(time, wave, 0.25, "rise")


def test_crossing_needs_a_known_edge():
    time, wave = ramp()
    with pytest.raises(MeasureError):
        measure.crossing(time, wave, 0.5, "up")


# value and split

def test_value_between_points():
    time, wave = ramp()
    assert measure.value_at(time, wave, 2e-9) == pytest.approx(0.5)


def test_value_outside_the_trace_raises():
    time, wave = ramp()
    with pytest.raises(MeasureError):
        measure.value_at(time, wave, 4e-9)
    with pytest.raises(MeasureError):
        measure.value_at(time, wave, math.nan)


def test_split_is_high_minus_low():
    time = np.array([0.0, 2e-9])
    blb = np.array([1.8, 1.8])
    bl = np.array([1.8, 1.2])
    assert measure.split(time, blb, bl, 1e-9) == pytest.approx(0.3)
    assert measure.split(time, bl, blb, 1e-9) == pytest.approx(-0.3)


# statistics over copies

@pytest.mark.parametrize("values", [[1, 2, 3, 4, 5], [5, 4, 3, 2, 1]])
def test_mean_minus_five_sigma_uses_the_sample_sigma(values):
    assert measure.mean_minus_k_sigma(values, 5) == pytest.approx(3 - 5 * math.sqrt(2.5))


@pytest.mark.parametrize("values", [[9, 10, 11], [11, 10, 9]])
def test_sigma_over_mean(values):
    assert measure.sigma_over_mean_pct(values) == pytest.approx(10.0)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, math.nan], [[1.0, 2.0]]])
def test_statistics_of_too_few_or_garbled_values_raise(values):
    with pytest.raises(MeasureError):
        measure.mean_minus_k_sigma(values, 5)
    with pytest.raises(MeasureError):
        measure.sigma_over_mean_pct(values)


def test_sigma_over_a_nonpositive_mean_raises():
    with pytest.raises(MeasureError):
        measure.sigma_over_mean_pct([-1.0, 1.0])


def test_share_is_part_over_whole():
    assert measure.share_pct([1.0, 3.0], [4.0, 4.0]) == pytest.approx(50.0)
    assert measure.share_pct([4.0, 4.0], [1.0, 3.0]) == pytest.approx(200.0)


@pytest.mark.parametrize("part, whole", [([1.0], [1.0, 2.0]), ([1.0], [0.0]), ([], [])])
def test_share_of_mismatched_or_empty_values_raises(part, whole):
    with pytest.raises(MeasureError):
        measure.share_pct(part, whole)


# raw files from ngspice

@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    raw = folder / "rc_step.raw"
    subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "-r", str(raw),
                    str(CASES / "rc_step.sp")], cwd=folder, check=True, capture_output=True)
    return raw


def test_rc_step_reaches_half_after_tau_ln2(rc_raw):
    waves = measure.read_raw(rc_raw)
    assert set(waves) >= {"time", "v(in)", "v(out)"}
    step = measure.crossing(waves["time"], waves["v(in)"], 0.5, "rise")
    half = measure.crossing(waves["time"], waves["v(out)"], 0.5, "rise")
    assert half - step == pytest.approx(1e-9 * math.log(2), rel=0.01)


def test_truncated_raw_file_raises(rc_raw, tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes(rc_raw.read_bytes()[:-8])
    with pytest.raises(MeasureError):
        measure.read_raw(cut)


def test_raw_file_without_counts_raises(rc_raw, tmp_path):
    data = rc_raw.read_bytes().replace(b"No. Points:", b"Points:")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data)
    with pytest.raises(MeasureError):
        measure.read_raw(garbled)


def test_missing_or_text_raw_file_raises(tmp_path):
    with pytest.raises(OSError):
        measure.read_raw(tmp_path / "none.raw")
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n")
    with pytest.raises(MeasureError):
        measure.read_raw(text)


# the trim bench's reading of one copy

VDD = 1.8
EVENTS_NS = {"start": 4.0, "wl1": 4.2, "wl2": 5.1, "trip2": 5.9, "sae": 6.0}


def copy_waves(copy=0, bl_at_sae=1.5):
    """Clean edges at the event times; bl falls linearly so that it reads bl_at_sae at SAE."""
    time = np.linspace(0, 8e-9, 8001)
    waves = {"time": time}
    names = trim_bench.probes(copy)
    for key, event in EVENTS_NS.items():
        waves[f"v({names[key]})"] = VDD * np.clip((time * 1e9 - event) / 0.02 + 0.5, 0, 1)
    slope = (VDD - bl_at_sae) / (EVENTS_NS["sae"] - EVENTS_NS["wl1"])
    waves[f"v({names['bl']})"] = VDD - slope * np.clip(time * 1e9 - EVENTS_NS["wl1"], 0, None)
    waves[f"v({names['blb']})"] = np.full_like(time, VDD)
    return waves


def test_copy_timing_reads_tsae_bitline_part_and_split():
    row = trim_bench.copy_timing(copy_waves(), 0, VDD)
    assert row["tsae"] == pytest.approx(2.0e-9, abs=1e-12)
    assert row["bitline"] == pytest.approx((5.9 - 4.2) * 1e-9, abs=1e-12)
    assert row["gates"] == pytest.approx(0.3e-9, abs=1e-12)
    assert row["split"] == pytest.approx(0.3, abs=1e-3)


def test_copy_timing_ignores_the_settling_before_precharge_ends():
    # from uic, start sits near vdd/2 for the first picoseconds; that is not the start edge
    waves = copy_waves()
    time = waves["time"]
    waves["v(start0)"] = np.where((time > 0.05e-9) & (time < 0.3e-9), VDD, waves["v(start0)"])
    row = trim_bench.copy_timing(waves, 0, VDD)
    assert row["tsae"] == pytest.approx(2.0e-9, abs=1e-12)


def test_copy_timing_with_a_missing_vector_raises():
    waves = copy_waves()
    del waves["v(sae0)"]
    with pytest.raises(MeasureError):
        trim_bench.copy_timing(waves, 0, VDD)


def test_copy_timing_with_sae_before_the_second_stage_raises():
    waves = copy_waves()
    time = waves["time"]
    waves["v(sae0)"] = VDD * np.clip((time * 1e9 - 5.5) / 0.02 + 0.5, 0, 1)
    with pytest.raises(MeasureError):
        trim_bench.copy_timing(waves, 0, VDD)


def test_figures_from_copies():
    rows = [{"tsae": 2e-9, "bitline": 1.6e-9, "split": 0.30},
            {"tsae": 2.2e-9, "bitline": 1.8e-9, "split": 0.34}]
    figures = trim_bench.figures(rows)
    spread = math.sqrt(2) * 0.02
    assert figures["split_mv"] == pytest.approx(1e3 * (0.32 - 5 * spread))
    assert figures["tsae_sigma_pct"] == pytest.approx(100 * math.sqrt(2) * 0.1e-9 / 2.1e-9)
    assert figures["code_bitline_share_pct"] == pytest.approx(100 * 1.7 / 2.1)
    assert figures["tsae_ns"] == pytest.approx(2.1)


def test_waveform_setting_twice_at_one_instant_keeps_the_last():
    from arntrack import stimulus

    pin = stimulus.Waveform()
    pin.set(5.0, 1)
    pin.set(45.3, 0)
    pin.set(45.3, 1)
    assert pin.changes == [(0.0, 0), (5.0, 1)]
    pin.set(50.0, 0)
    pin.set(50.0, 0)
    assert pin.changes == [(0.0, 0), (5.0, 1), (50.0, 0)]
    times = [float(point.split("n")[0]) for point in pin.pwl().split()[::2]]
    assert times == sorted(times)
