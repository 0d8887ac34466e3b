"""Score the wake bench: reads after wake, and every cell against its state before sleep."""
import os
import pathlib
import re
import sys

from arntrack import pattern
from arntrack.pattern_check import logic_level

# all four dout bits rise on the first read after wake, since the reset clears dout
FIRST_ADDRESS = 63
FIRST_VALUE = 0b1111
SECOND_ADDRESS = 21
SECOND_VALUE = 0b1010

MEASURE = re.compile(r"^\s*(read|before|after)_(\d+)_(\d+)\s*=\s*(\S+)")


def parse_measures(text):
    """Measures of the wake deck, as {kind: {(first, second): volts}}."""
    found = {"read": {}, "before": {}, "after": {}}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if not match:
            continue
        kind, first, second, value = match.groups()
        try:
            found[kind][int(first), int(second)] = float(value)
        except ValueError:
            raise ValueError(f"unreadable measure: {line.strip()}") from None
    return found


def errors(found, vdd):
    """Wrong read bits after wake plus cells that lost, or never held, their state."""
    count = 0
    for number, value in enumerate((FIRST_VALUE, SECOND_VALUE)):
        for bit, level in enumerate(pattern.bits(value)):
            key = (number, bit)
            if key not in found["read"]:
                raise ValueError(f"read measure {key} missing")
            count += logic_level(found["read"][key], vdd) != level
    for row in range(pattern.ROWS):
        for column in range(pattern.COLUMNS):
            key = (row, column)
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
