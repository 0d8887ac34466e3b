import pytest

from arntrack import search_bench
from model import sense


def replica(fixed=1.0e-9, bitline=7.0e-9):
    """Replica parts whose T_SAE is fixed + bitline / n: wordline and handovers share the fixed
    part, and each stage's fall at constant current takes bitline / 2n."""
    current, trip = 20e-6, 0.5
    c_rbl = bitline / 2 * current / trip
    table = [(1e6, fixed / 4), (1e12, fixed / 4)]
    turn_on = {"time": [0.0, 1e-9], "on": [current] * 2, "off": [0.0] * 2}
    return {"vdd": 1.8, "wordline": fixed / 2, "turn_on": turn_on, "c_inner": 1e-15, "cell_drops": [0.0, 1.0],
            "cell_currents": [current] * 2, "cell_sigmas": [0.2e-6] * 2, "trip": {1: trip, 2: trip},
            "trip_sigma": 0.0, "start_sigma": 0.0, "c_rbl": {1: c_rbl, 2: c_rbl},
            "handover": {1: table, 2: table}}


def blocks(a=1.0e-9, b=7.0e-9, wordline=0.4e-9, i_cell=20e-6, sigma=1e-6, c_bl=140e-15,
           share=0.9, front=1.0e-9, back=0.73e-9, required=0.1):
    return {"parts": replica(a, b), "wordline": wordline, "i_cell": i_cell, "i_cell_sigma": sigma,
            "c_bl": c_bl, "share": share, "front": front, "back": back, "required_input": required}


def test_model_split_follows_the_replica_model():
    # code 6: T_SAE = 1 + 7/7 = 2 ns, so the weakest cell discharges for 1.6 ns
    weakest = 20e-6 - sense.weakest_sigmas() * 1e-6
    expected = weakest * 1.6e-9 / 140e-15 * 0.9
    assert search_bench.model_split(6, blocks()) == pytest.approx(expected)
    # slower codes integrate longer
    assert search_bench.model_split(2, blocks()) > search_bench.model_split(6, blocks())


def test_slowest_fast_enough():
    # T_SAE(n) = 1 + 7/n ns stays within 4.27 ns from n = 3 (code 2) up
    assert search_bench.slowest_fast_enough(blocks()) == 2
    assert search_bench.slowest_fast_enough(blocks(a=0.5e-9, b=1e-9)) == 0
    # nothing fits: every final code is flagged
    assert search_bench.slowest_fast_enough(blocks(a=4e-9)) == 8
    # a slower path outside T_SAE leaves less for it: 1 + 7/n within 3.27 ns from n = 4 up
    assert search_bench.tsae_limit(blocks(front=2.0e-9)) == pytest.approx(3.27e-9)
    assert search_bench.slowest_fast_enough(blocks(front=2.0e-9)) == 3


def test_weak_die_passes_only_at_slow_codes():
    weak = blocks(i_cell=4e-6, sigma=0.5e-6)
    found = sense.first_passing_code(lambda code: search_bench.passes(code, weak))
    assert found[1] and found[0] < 7
    strong = blocks()
    assert sense.first_passing_code(lambda code: search_bench.passes(code, strong)) == (7, True)
    # a smaller required input lets the weak die pass at a faster code
    easier = sense.first_passing_code(lambda code: search_bench.passes(code, blocks(i_cell=4e-6, sigma=0.5e-6,
                                                                                     required=0.01)))
    assert easier[0] > found[0]
