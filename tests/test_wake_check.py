import pytest

from arntrack import pattern, wake_check

VDD = 1.8


def clean_measures():
    found = {"read": {}, "before": {}, "after": {}}
    for number, value in enumerate(wake_check.expected_reads()):
        for bit, level in enumerate(pattern.bits(value)):
            found["read"][number, bit] = level * VDD
    image = pattern.initial_image()
    for window in range(wake_check.WINDOWS):
        for row in range(pattern.ROWS):
            for column in range(pattern.COLUMNS):
                found["before"][window, row, column] = image[row, column] * VDD
                found["after"][window, row, column] = image[row, column] * VDD
    return found


def test_power_up_words_follow_the_seeded_image():
    image = pattern.initial_image()
    # address 5: row 1, columns 1, 5, 9 and 13
    assert [image[1, column] for column in (1, 5, 9, 13)] == [1, 1, 1, 1]
    assert wake_check.power_up_word(5) == 0b1111
    # address 21: row 5, columns 1, 5, 9 and 13, bit 0 first
    expected = sum(int(image[5, 1 + 4 * bit]) << bit for bit in range(4))
    assert wake_check.power_up_word(21) == expected == 0b1001


def test_first_wake_reads_rise_on_every_bit():
    assert wake_check.expected_reads()[0] == 0b1111
    assert wake_check.expected_reads()[2] == 0b1111


def test_clean_wake_has_no_errors():
    assert wake_check.errors(clean_measures(), VDD) == 0


def test_cell_lost_in_either_window_counts_once():
    found = clean_measures()
    found["after"][1, 10, 6] = VDD - found["after"][1, 10, 6]
    assert wake_check.errors(found, VDD) == 1
    found["after"][0, 2, 2] = VDD - found["after"][0, 2, 2]
    assert wake_check.errors(found, VDD) == 2


def test_cell_undecided_before_wake_counts():
    found = clean_measures()
    found["before"][0, 3, 3] = VDD / 2
    found["after"][0, 3, 3] = VDD / 2
    assert wake_check.errors(found, VDD) == 1


def test_wrong_read_bits_count_each():
    found = clean_measures()
    found["read"][1, 0] = VDD - found["read"][1, 0]
    found["read"][3, 3] = VDD - found["read"][3, 3]
    found["read"][0, 3] = 0.0
    assert wake_check.errors(found, VDD) == 3


def test_missing_cell_raises():
    found = clean_measures()
    del found["after"][1, 15, 15]
    with pytest.raises(ValueError):
        wake_check.errors(found, VDD)


def test_missing_read_raises():
    found = clean_measures()
    del found["read"][2, 0]
    with pytest.raises(ValueError):
        wake_check.errors(found, VDD)


def test_log_lines_parse_and_garbled_lines_raise():
    found = wake_check.parse_measures(
        "read_1_2 = 1.7e+00\nbefore_1_4_5 = 3e-03\nwake_ns = 14\n")
    assert found["read"] == {(1, 2): 1.7}
    assert found["before"] == {(1, 4, 5): 3e-03}
    with pytest.raises(ValueError):
        wake_check.parse_measures("after_0_0_0 = failed\n")
