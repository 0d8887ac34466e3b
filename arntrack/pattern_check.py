"""Score the pattern bench: read data against the checkerboard, and the array image after each pass."""
import os
import pathlib
import re
import sys

from arntrack import pattern

MEASURE = re.compile(r"^\s*(read|cell)_(\d+)_(\d+)(?:_(\d+))?\s*=\s*(\S+)")

# a level between these shares of vdd is neither 0 nor 1
LOW_SHARE = 0.2
HIGH_SHARE = 0.8


def logic_level(volts, vdd):
    """1, 0, or None for a node that sits between the rails."""
    if volts >= HIGH_SHARE * vdd:
        return 1
    if volts <= LOW_SHARE * vdd:
        return 0
    return None


def parse_measures(text):
    """Read and cell measures from an ngspice log, keyed by their indices."""
    reads, cells = {}, {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if not match:
            continue
        kind, first, second, third, value = match.groups()
        try:
            volts = float(value)
        except ValueError:
            raise ValueError(f"unreadable measure: {line.strip()}") from None
        if kind == "read":
            if third is not None:
                raise ValueError(f"unreadable measure: {line.strip()}")
            reads[int(first), int(second)] = volts
        else:
            if third is None:
                raise ValueError(f"unreadable measure: {line.strip()}")
            cells[int(first), int(second), int(third)] = volts
    return reads, cells


def expected_reads(accesses):
    """(access index, bit) to the level that a read must return."""
    expected = {}
    for index, (kind, _, value) in enumerate(accesses):
        if kind == "read":
            for bit, level in enumerate(pattern.bits(value)):
                expected[index, bit] = level
    return expected


def expected_images(accesses):
    """The array image at the end of each of the two passes."""
    image = pattern.initial_image()
    half = len(accesses) // 2
    first = pattern.expected_image(image, accesses[:half])
    second = pattern.expected_image(first, accesses[half:])
    return [first, second]


def score(reads, cells, vdd, accesses):
    """Correct read bits less every cell that differs from its expected image, and the cell count."""
    wanted = expected_reads(accesses)
    missing = sorted(set(wanted) - set(reads))
    if missing:
        raise ValueError(f"{len(missing)} read measures missing, first {missing[0]}")
    correct = sum(logic_level(reads[key], vdd) == level for key, level in wanted.items())

    errors = 0
    for number, image in enumerate(expected_images(accesses)):
        for row in range(pattern.ROWS):
            for column in range(pattern.COLUMNS):
                key = (number, row, column)
                if key not in cells:
                    raise ValueError(f"cell measure {key} missing")
                if logic_level(cells[key], vdd) != image[row, column]:
                    errors += 1
    return max(correct - errors, 0), errors


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    reads, cells = parse_measures((folder / "run.log").read_text())
    correct, errors = score(reads, cells, vdd, pattern.cycles())
    print(f"correct_bits = {correct}")
    print(f"image_errors = {errors}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"pattern check failed: {error}", file=sys.stderr)
        sys.exit(1)
