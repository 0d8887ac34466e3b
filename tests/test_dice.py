import numpy as np

from arntrack import dice
from tests.test_search_bench import blocks


def test_strong_dice_all_ship_at_six():
    result = dice.run({"cold": blocks(), "hot": blocks()}, count=200)
    figures = dice.summary(result)
    assert figures["codes"][6] == 200
    assert figures["flag_pct"] == 0
    assert figures["split_yield_pct"] == 100
    assert np.all(result["cold"] == 7) and np.all(result["hot"] == 7)


def test_weak_hot_pass_sets_the_code():
    # a weaker hot cell passes only at slower codes, and the final code guards the slower pass
    result = dice.run({"cold": blocks(), "hot": blocks(i_cell=4e-6, sigma=0.2e-6)}, count=200)
    assert np.all(result["hot"] < 7)
    shipped = result["final"] >= 0
    assert np.all(result["final"][shipped] == result["hot"][shipped] - 1)


def test_too_slow_replica_flags_every_die():
    result = dice.run({"cold": blocks(a=4e-9), "hot": blocks(a=4e-9)}, count=50)
    assert dice.summary(result)["flag_pct"] == 100
    assert np.all(result["boundary"] == 8)
