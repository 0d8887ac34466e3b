import pytest

from arntrack import logic_bench

TABLE = """# dice from the model
corner,die,cold_pass,hot_pass,limit_code
tt,0,7,7,0
ss_cold,3,-1,4,8
"""


def die(cold, hot, limit=0):
    return {"name": "tt:0", "cold_pass": cold, "hot_pass": hot, "limit_code": limit}


@pytest.mark.parametrize("cold, hot, limit, result", [
    (7, 7, 0, (7, 7, 6, 0)),
    (1, 4, 0, (1, 4, 0, 0)),
    (4, 1, 0, (4, 1, 0, 0)),
    (0, 4, 0, (0, 4, -1, 1)),
    (-1, 5, 0, (-1, 5, -1, 1)),
    (-1, -1, 0, (-1, -1, -1, 1)),
    # final code 3: a limit of 3 still meets access, 4 does not
    (4, 6, 3, (4, 6, 3, 0)),
    (4, 6, 4, (4, 6, 3, 1)),
])
def test_expected(cold, hot, limit, result):
    assert logic_bench.expected(die(cold, hot, limit)) == result


def test_vectors():
    text = logic_bench.vectors([die(7, 7), die(0, 4)])
    assert text.splitlines() == ["dice 2", "tt:0 7 7 0 7 7 6 0", "tt:0 0 4 0 0 4 -1 1"]


def test_read_dice(tmp_path):
    path = tmp_path / "dice.csv"
    path.write_text(TABLE)
    assert logic_bench.read_dice(path) == [
        {"name": "tt:0", "cold_pass": 7, "hot_pass": 7, "limit_code": 0},
        {"name": "ss_cold:3", "cold_pass": -1, "hot_pass": 4, "limit_code": 8},
    ]


@pytest.mark.parametrize("text", [
    "",
    "# comments only\n",
    "corner,die,cold,hot,limit\ntt,0,7,7,0\n",
    "corner,die,cold_pass,hot_pass,limit_code\n",
    "corner,die,cold_pass,hot_pass,limit_code\ntt,0,7,7\n",
    "corner,die,cold_pass,hot_pass,limit_code\ntt,0,7,seven,0\n",
    "corner,die,cold_pass,hot_pass,limit_code\ntt,0,8,7,0\n",
    "corner,die,cold_pass,hot_pass,limit_code\ntt,0,7,-2,0\n",
    "corner,die,cold_pass,hot_pass,limit_code\ntt,0,7,7,9\n",
    "corner,die,cold_pass,hot_pass,limit_code\ntt,die 0,7,7,0\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "dice.csv"
    path.write_text(text)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_dice(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_dice(tmp_path / "none.csv")


def test_random_dice_cover_every_branch():
    dice = logic_bench.random_dice()
    assert dice == logic_bench.random_dice()
    outcomes = set()
    for one in dice:
        cold, hot, final, flag = logic_bench.expected(one)
        if cold < 0 or hot < 0:
            outcomes.add("no code")
        elif min(cold, hot) == 0:
            outcomes.add("no guard")
        elif flag:
            outcomes.add("too slow")
        else:
            outcomes.add("valid")
        if final == one["limit_code"]:
            outcomes.add("at the limit")
        if final == one["limit_code"] - 1:
            outcomes.add("one below the limit")
    assert outcomes == {"no code", "no guard", "too slow", "valid", "at the limit",
                        "one below the limit"}
    assert {one["cold_pass"] for one in dice} == set(logic_bench.PASS_CODES)
    assert {one["limit_code"] for one in dice} == set(logic_bench.LIMIT_CODES)


FINISH = "benches/logic/trim_search_tb.sv:600: $finish called at 100 (1ps)"


def test_count_line():
    output = f"FAIL dice: tt:0: found ...\ndice checked: 3\nfailures = 1\n{FINISH}\n"
    assert logic_bench.count_line(output, 3) == 1
    assert logic_bench.count_line("dice checked: 3\nfailures = 0\n", 3) == 0


@pytest.mark.parametrize("output", [
    "",
    f"dice checked: 3\n{FINISH}\n",
    "dice checked: 3\nfailures = x\n",
    "dice checked: 3\nfailures = -1\n",
    "dice checked: 3\nfailures = 0\nfailures = 0\n",
    "dice checked: 3\nfailures = 0\nFAIL late\n",
    "dice checked: 2\nfailures = 0\n",
    "failures = 0\n",
])
def test_missing_or_garbled_count_fails(output):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.count_line(output, 3)
