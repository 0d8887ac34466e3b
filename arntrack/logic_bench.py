"""Logic bench: the trim search in Icarus around the behavioral macro, checked against the model."""
import argparse
import csv
import os
import pathlib
import random
import re
import subprocess
import sys

from model import sense

ROOT = pathlib.Path(__file__).resolve().parent.parent
DICE = ROOT / "tests" / "cases" / "model_dice.csv"
DICE_HEADER = ["corner", "die", "cold_pass", "hot_pass", "limit_code"]

# the behavioral model goes first, since the search itself sets no timescale
SOURCES = [ROOT / "rtl" / "arntrack_behavioral.sv", ROOT / "rtl" / "trim_search.sv",
           ROOT / "benches" / "logic" / "trim_search_tb.sv"]
TOP = "trim_search_tb"
TIMEOUT_S = 240

# random dice: passing codes -1 (none) to 7, access limit 0 to 8 (none meets 6 ns)
RANDOM_DICE = 300
RANDOM_SEED = 8101
PASS_CODES = range(-1, 8)
LIMIT_CODES = range(0, 9)


class BenchError(Exception):
    pass


def read_dice(path):
    """Dice of the model's table, each a dict with its name, both passing codes and the limit."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the dice table {path}: {error.strerror}") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise BenchError(f"{path} has no header")
    rows = list(csv.reader(line for _, line in lines))
    if [field.strip() for field in rows[0]] != DICE_HEADER:
        raise BenchError(f"{path}:{lines[0][0]}: header is not {','.join(DICE_HEADER)}")

    dice = []
    for (number, _), row in zip(lines[1:], rows[1:]):
        where = f"{path}:{number}"
        if len(row) != len(DICE_HEADER):
            raise BenchError(f"{where}: {len(row)} fields, not {len(DICE_HEADER)}")
        corner, die = row[0].strip(), row[1].strip()
        if not corner or not die or re.search(r"\s", corner + die):
            raise BenchError(f"{where}: corner and die must be plain words")
        try:
            cold, hot, limit = (int(field) for field in row[2:])
        except ValueError:
            raise BenchError(f"{where}: codes must be integers") from None
        if cold not in PASS_CODES or hot not in PASS_CODES:
            raise BenchError(f"{where}: passing codes run from -1 to 7")
        if limit not in LIMIT_CODES:
            raise BenchError(f"{where}: limit_code runs from 0 to 8")
        dice.append({"name": f"{corner}:{die}", "cold_pass": cold, "hot_pass": hot,
                     "limit_code": limit})
    if not dice:
        raise BenchError(f"{path} holds no dice")
    return dice


def random_dice(count=RANDOM_DICE, seed=RANDOM_SEED):
    generator = random.Random(seed)
    return [{"name": f"random:{index}", "cold_pass": generator.choice(PASS_CODES),
             "hot_pass": generator.choice(PASS_CODES), "limit_code": generator.choice(LIMIT_CODES)}
            for index in range(count)]


def expected(die):
    """The model's search on one die: cold and hot codes (-1 where a pass found none), the final
    code (-1 where there is none) and the flag."""
    cold = sense.first_passing_code(lambda code: code <= die["cold_pass"])
    hot = sense.first_passing_code(lambda code: code <= die["hot_pass"])
    final, flag = sense.final_code(cold, hot, die["limit_code"])
    return (cold[0] if cold[1] else -1, hot[0] if hot[1] else -1,
            -1 if final is None else final, int(flag))


def vectors(dice):
    lines = [f"dice {len(dice)}"]
    for die in dice:
        fields = [die["name"], die["cold_pass"], die["hot_pass"], die["limit_code"], *expected(die)]
        lines.append(" ".join(str(field) for field in fields))
    return "\n".join(lines) + "\n"


def count_line(output, dice):
    """The bench's failure count. The bench must have checked every die and printed its count once,
    as its last line before the simulator's own."""
    counts = re.findall(r"(?m)^failures = (.*)$", output)
    if len(counts) != 1:
        raise BenchError(f"the bench printed {len(counts)} failure counts, not one")
    if not re.fullmatch(r"\d+", counts[0].strip()):
        raise BenchError(f"garbled failure count '{counts[0]}'")
    checked = re.findall(r"(?m)^dice checked: (\d+)$", output)
    if checked != [str(dice)]:
        raise BenchError(f"the bench checked {checked or 'no'} dice of {dice}")
    lines = [line for line in output.splitlines() if line.strip() and "$finish" not in line]
    if not lines or not lines[-1].startswith("failures = "):
        raise BenchError("the failure count is not the bench's last line")
    return int(counts[0])


def simulate(folder, vector_path):
    binary = folder / "logic.vvp"
    binary.unlink(missing_ok=True)
    compile_command = ["iverilog", "-g2012", "-s", TOP, "-o", str(binary), *map(str, SOURCES)]
    done = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    if done.returncode != 0:
        sys.stdout.write(done.stdout + done.stderr)
        raise BenchError(f"iverilog exited with {done.returncode}")

    done = subprocess.run(["vvp", "-n", str(binary), f"+vectors={vector_path}"], cwd=folder,
                          capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "logic.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.stdout.write(done.stdout + done.stderr)
        raise BenchError(f"vvp exited with {done.returncode}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dice", type=pathlib.Path, default=DICE, help="the model's dice table")
    args = parser.parse_args(argv)

    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    dice = read_dice(args.dice) + random_dice()
    vector_path = folder / "dice_vectors.txt"
    vector_path.write_text(vectors(dice))

    output = simulate(folder, vector_path)
    failures = count_line(output, len(dice))

    # the count goes last, printed once
    for line in output.splitlines():
        if not line.startswith("failures = "):
            print(line)
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
