import pytest

from arntrack import pattern, wake_check

VDD = 1.8


def clean_measures():
    found = {"read": {}, "before": {}, "after": {}}
    for number, value in enumerate((wake_check.FIRST_VALUE, wake_check.SECOND_VALUE)):
        for bit, level in enumerate(pattern.bits(value)):
            found["read"][number, bit] = level * VDD
    image = pattern.initial_image()
    for row in range(pattern.ROWS):
        for column in range(pattern.COLUMNS):
            found["before"][row, column] = image[row, column] * VDD
            found["after"][row, column] = image[row, column] * VDD
    return found


def test_clean_wake_has_no_errors():
    assert wake_check.errors(clean_measures(), VDD) == 0


def test_cell_lost_in_sleep_counts_once():
    found = clean_measures()
    found["after"][10, 6] = VDD - found["after"][10, 6]
    assert wake_check.errors(found, VDD) == 1


def test_cell_undecided_before_sleep_counts():
    found = clean_measures()
    found["before"][3, 3] = VDD / 2
    found["after"][3, 3] = VDD / 2
    assert wake_check.errors(found, VDD) == 1


def test_wrong_read_bits_count_each():
    found = clean_measures()
    found["read"][1, 0] = VDD - found["read"][1, 0]
    found["read"][0, 3] = 0.0
    assert wake_check.errors(found, VDD) == 2


def test_missing_cell_raises():
    found = clean_measures()
    del found["after"][15, 15]
    with pytest.raises(ValueError):
        wake_check.errors(found, VDD)


def test_missing_read_raises():
    found = clean_measures()
    del found["read"][0, 0]
    with pytest.raises(ValueError):
        wake_check.errors(found, VDD)


def test_log_lines_parse_and_garbled_lines_raise():
    found = wake_check.parse_measures("read_1_2 = 1.7e+00\nbefore_4_5 = 3e-03\nwake_ns = 14\n")
    assert found["read"] == {(1, 2): 1.7}
    assert found["before"] == {(4, 5): 3e-03}
    with pytest.raises(ValueError):
        wake_check.parse_measures("after_0_0 = failed\n")
