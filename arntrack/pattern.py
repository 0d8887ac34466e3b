"""The checkerboard pattern on 16 words, and the array image it must leave."""
import numpy as np

ROWS = 16
COLUMNS = 16
BITS = 4
WORDS = 16
SEED = 2026


def initial_image(seed=SEED):
    """Seeded pseudo-random start state of every cell, indexed [row, column]."""
    return np.random.default_rng(seed).integers(0, 2, size=(ROWS, COLUMNS))


def test_address(k):
    """Test word k sits at row k and mux position k mod 4."""
    return 4 * k + (k % 4)


def location(address, bit):
    """Row and column of one bit: addr[5:2] is the row, bit b sits in column 4b + addr[1:0]."""
    return address >> 2, 4 * bit + (address & 3)


def word_value(k, inverse=False):
    """0101 on even rows and 1010 on odd rows, as din3..din0; the inverse pass flips it."""
    value = 0b0101 if k % 2 == 0 else 0b1010
    return value ^ 0b1111 if inverse else value


def bits(value):
    return [(value >> b) & 1 for b in range(BITS)]


def cycles():
    """Access list: the checkerboard written and read, then its inverse written and read."""
    sequence = []
    for inverse in (False, True):
        for k in range(WORDS):
            sequence.append(("write", test_address(k), word_value(k, inverse)))
        for k in range(WORDS):
            sequence.append(("read", test_address(k), word_value(k, inverse)))
    return sequence


def expected_image(image, accesses):
    """The array after a list of accesses, starting from image."""
    image = image.copy()
    for kind, address, value in accesses:
        if kind == "write":
            for bit, level in enumerate(bits(value)):
                image[location(address, bit)] = level
    return image
