"""Split of the weakest tested bit, the production trim search, and the model's error."""
import math

import numpy as np
from scipy.optimize import brentq
from scipy.stats import norm

CODES = range(8)

# a checkerboard and its inverse read every bit of 16 words once each way
TESTED_BITS = 64
# each of a word's four bits has its own sense amplifier
AMPLIFIERS = 4


def on_cells(code):
    return code + 1


def weakest_sigmas(bits=TESTED_BITS):
    """How many sigmas below the mean the weakest of `bits` cells sits, as the median of the
    smallest of that many normal draws."""
    if bits < 1:
        raise ValueError("at least one bit is tested")
    return -norm.ppf(1.0 - 0.5 ** (1.0 / bits))


def weakest_split(tsae_s, wordline_s, i_cell_a, i_cell_sigma_a, c_bl_f, share, bits=TESTED_BITS):
    """Split at SAE of the weakest tested bit: its cell discharges the bitline from the data
    wordline's rise to SAE, and `share` of that split reaches the sense amplifier's inputs."""
    if c_bl_f <= 0 or not 0 < share <= 1:
        raise ValueError("C_BL must be positive and the share in (0, 1]")
    if tsae_s <= wordline_s:
        return 0.0
    weakest = i_cell_a - weakest_sigmas(bits) * i_cell_sigma_a
    return max(weakest, 0.0) * (tsae_s - wordline_s) / c_bl_f * share


def required_input(offsets, amplifiers=AMPLIFIERS):
    """Split that the worst of a word's amplifiers needs, from the offsets of mismatch copies: the
    median of the largest offset magnitude among `amplifiers` draws from their normal spread.
    Every bit is read both ways, so an amplifier needs more than its offset's magnitude."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise ValueError("the offset spread needs two finite copies or more")
    if amplifiers < 1:
        raise ValueError("a word has at least one amplifier")
    mean, sigma = float(offsets.mean()), float(offsets.std(ddof=1))
    if sigma == 0:
        return abs(mean)

    def inside(level):
        return norm.cdf((level - mean) / sigma) - norm.cdf((-level - mean) / sigma)
    return brentq(lambda level: inside(level) ** amplifiers - 0.5, 0.0, abs(mean) + 20 * sigma)


def first_passing_code(passes):
    """One pass of the tester: from the fastest code toward slower ones until a code passes.
    Returns (code, valid); the step stops at 0 and never wraps."""
    for code in reversed(CODES):
        if passes(code):
            return code, True
    return 0, False


def final_code(cold, hot, slowest_fast_enough):
    """The final trim code and its flag from both passes, each a (code, valid) pair.

    The slower first passing code (fewer on-cells) gains one code of guard. The die is flagged
    when a pass found nothing, when the slower code is 0 (no code is left for the guard), or when
    the final code is slower than the slowest code at which read access still meets its limit."""
    (cold_code, cold_valid), (hot_code, hot_valid) = cold, hot
    if not (cold_valid and hot_valid):
        return None, True
    slower = min(cold_code, hot_code)
    if slower < 1:
        return None, True
    final = slower - 1
    if final < slowest_fast_enough:
        return final, True
    return final, False


def tsae_error_pct(model_s, measured_s):
    """Error of the model's mean T_SAE against the transistors, in percent of the latter."""
    if measured_s <= 0 or not math.isfinite(model_s):
        raise ValueError("measured T_SAE must be positive and the model's finite")
    return 100.0 * abs(model_s - measured_s) / measured_s
