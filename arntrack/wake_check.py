"""Score the wake bench: reads after each wake, and every cell across each wake."""
import os
import pathlib
import re
import sys

from arntrack import pattern
from arntrack.pattern_check import logic_level

# First wake, from power-up: the array holds its seeded power-up image. Address 5 holds 1111
# there, so all four dout bits rise on the first read, since the reset clears dout.
FIRST_WAKE_ADDRESS = 5
SECOND_WAKE_ADDRESS = 21

# second wake, after these writes and a short sleep; 1111 again so every bit rises
FIRST_ADDRESS = 63
FIRST_VALUE = 0b1111
SECOND_ADDRESS = 21
SECOND_VALUE = 0b1010

WINDOWS = 2
READ = re.compile(r"^\s*read_(\d+)_(\d+)\s*=\s*(\S+)")
CELL = re.compile(r"^\s*(before|after)_(\d+)_(\d+)_(\d+)\s*=\s*(\S+)")


def power_up_word(address):
    """The word at an address in the seeded power-up image."""
    image = pattern.initial_image()
    return sum(int(image[pattern.location(address, bit)]) << bit for bit in range(pattern.BITS))


def expected_reads():
    return [power_up_word(FIRST_WAKE_ADDRESS), power_up_word(SECOND_WAKE_ADDRESS),
            FIRST_VALUE, SECOND_VALUE]


def parse_measures(text):
    """Measures of the wake deck: {"read": {(number, bit): volts},
    "before" and "after": {(window, row, column): volts}}."""
    found = {"read": {}, "before": {}, "after": {}}
    for line in text.splitlines():
        try:
            match = READ.match(line)
            if match:
                number, bit, value = match.groups()
                found["read"][int(number), int(bit)] = float(value)
                continue
            match = CELL.match(line)
            if match:
                kind, window, row, column, value = match.groups()
                found[kind][int(window), int(row), int(column)] = float(value)
        except ValueError:
            raise ValueError(f"unreadable measure: {line.strip()}") from None
    return found


def errors(found, vdd):
    """Wrong read bits after each wake plus cells that changed across a wake, or never held."""
    count = 0
    for number, value in enumerate(expected_reads()):
        for bit, level in enumerate(pattern.bits(value)):
            key = (number, bit)
            if key not in found["read"]:
                raise ValueError(f"read measure {key} missing")
            count += logic_level(found["read"][key], vdd) != level
    for window in range(WINDOWS):
        for row in range(pattern.ROWS):
            for column in range(pattern.COLUMNS):
                key = (window, row, column)
                if key not in found["before"] or key not in found["after"]:
                    raise ValueError(f"cell measure {key} missing")
                before = logic_level(found["before"][key], vdd)
                after = logic_level(found["after"][key], vdd)
                count += before is None or after != before
    return count


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    found = parse_measures((folder / "run.log").read_text())
    print(f"wake_errors = {errors(found, vdd)}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"wake check failed: {error}", file=sys.stderr)
        sys.exit(1)
