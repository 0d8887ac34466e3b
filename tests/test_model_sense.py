import math

import numpy as np
import pytest

from model import sense


def test_weakest_of_many_sits_lower():
    assert sense.weakest_sigmas(1) == pytest.approx(0.0, abs=1e-12)
    assert sense.weakest_sigmas(64) == pytest.approx(2.30, abs=0.02)
    assert sense.weakest_sigmas(1000) > sense.weakest_sigmas(64)


def test_weakest_split():
    # 20 uA less 2.3 x 2 uA over 1.5 ns into 100 fF, 90 % reaching the inputs
    split = sense.weakest_split(2e-9, 0.5e-9, 20e-6, 2e-6, 100e-15, 0.9)
    expected = (20e-6 - sense.weakest_sigmas(64) * 2e-6) * 1.5e-9 / 100e-15 * 0.9
    assert split == pytest.approx(expected)
    assert 0.20 < split < 0.22
    assert sense.weakest_split(0.4e-9, 0.5e-9, 20e-6, 2e-6, 100e-15, 0.9) == 0.0
    with pytest.raises(ValueError):
        sense.weakest_split(2e-9, 0.5e-9, 20e-6, 2e-6, 100e-15, 1.5)


def test_first_passing_code_steps_down_without_wrapping():
    assert sense.first_passing_code(lambda code: code <= 4) == (4, True)
    assert sense.first_passing_code(lambda code: True) == (7, True)
    assert sense.first_passing_code(lambda code: code == 0) == (0, True)
    assert sense.first_passing_code(lambda code: False) == (0, False)
    tried = []
    sense.first_passing_code(lambda code: tried.append(code) or False)
    assert tried == [7, 6, 5, 4, 3, 2, 1, 0]


@pytest.mark.parametrize("cold, hot, final, flag", [
    ((7, True), (7, True), 6, False),
    ((1, True), (4, True), 0, False),
    ((4, True), (1, True), 0, False),
    ((0, True), (4, True), None, True),
    ((4, True), (0, True), None, True),
    ((0, False), (0, False), None, True),
    ((5, True), (0, False), None, True),
    ((0, False), (5, True), None, True),
])
def test_final_code(cold, hot, final, flag):
    assert sense.final_code(cold, hot, 0) == (final, flag)


def test_final_code_at_the_access_boundary():
    # slowest code that still meets access is 3: final 3 passes, final 2 is flagged
    assert sense.final_code((4, True), (6, True), 3) == (3, False)
    assert sense.final_code((3, True), (6, True), 3) == (2, True)


def test_tsae_error():
    assert sense.tsae_error_pct(1.1e-9, 1.0e-9) == pytest.approx(10.0)
    assert sense.tsae_error_pct(0.9e-9, 1.0e-9) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        sense.tsae_error_pct(math.nan, 1.0e-9)
    with pytest.raises(ValueError):
        sense.tsae_error_pct(1e-9, 0.0)


def test_required_input_of_the_worst_amplifier():
    # four amplifiers of sigma 7 mV: the worst offset's median is 1.40 sigma (P(|z| < k)^4 = 1/2)
    offsets = np.random.default_rng(1).normal(0.0, 7e-3, 100000)
    assert sense.required_input(offsets) == pytest.approx(1.403 * 7e-3, rel=0.01)
    assert sense.required_input(offsets, amplifiers=1) == pytest.approx(0.674 * 7e-3, rel=0.01)
    # a systematic offset adds in either order of the copies
    shifted = [0.010 + value for value in (-2e-3, 1e-3, 3e-3, -2e-3)]
    assert sense.required_input(shifted) == pytest.approx(sense.required_input(shifted[::-1]))
    assert sense.required_input(shifted) > 0.010


def test_required_input_rejects_too_few_or_garbled_copies():
    with pytest.raises(ValueError):
        sense.required_input([1e-3])
    with pytest.raises(ValueError):
        sense.required_input([1e-3, float("nan")])
