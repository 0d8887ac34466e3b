import pytest

from arntrack import pattern, pattern_check

VDD = 1.8


def clean_measures():
    accesses = pattern.cycles()
    reads = {key: level * VDD for key, level in pattern_check.expected_reads(accesses).items()}
    cells = {}
    for number, image in enumerate(pattern_check.expected_images(accesses)):
        for row in range(pattern.ROWS):
            for column in range(pattern.COLUMNS):
                cells[number, row, column] = image[row, column] * VDD
    return accesses, reads, cells


def test_clean_run_scores_every_bit():
    accesses, reads, cells = clean_measures()
    assert len(reads) == 128
    assert pattern_check.score(reads, cells, VDD, accesses) == (128, 0)


def test_wrong_read_bit_costs_one():
    accesses, reads, cells = clean_measures()
    key = next(iter(reads))
    reads[key] = VDD - reads[key]
    assert pattern_check.score(reads, cells, VDD, accesses) == (127, 0)


def test_undecided_level_is_wrong():
    accesses, reads, cells = clean_measures()
    key = next(iter(reads))
    reads[key] = VDD / 2
    assert pattern_check.score(reads, cells, VDD, accesses)[0] == 127


def test_aliased_cell_fails_the_row():
    # a row decoder stuck at one row still reads back correctly, so the image must catch it
    accesses, reads, cells = clean_measures()
    cells[1, 5, 7] = VDD - cells[1, 5, 7]
    assert pattern_check.score(reads, cells, VDD, accesses) == (127, 1)


def test_first_and_second_image_differ():
    accesses = pattern.cycles()
    first, second = pattern_check.expected_images(accesses)
    word = pattern.test_address(0)
    row, column = pattern.location(word, 0)
    assert first[row, column] == 1 and second[row, column] == 0


def test_missing_read_raises():
    accesses, reads, cells = clean_measures()
    del reads[next(iter(reads))]
    with pytest.raises(ValueError):
        pattern_check.score(reads, cells, VDD, accesses)


def test_missing_cell_raises():
    accesses, reads, cells = clean_measures()
    del cells[0, 0, 0]
    with pytest.raises(ValueError):
        pattern_check.score(reads, cells, VDD, accesses)


def test_log_lines_parse():
    text = "read_16_2            =  1.79e+00\ncell_1_15_3 = 2.1e-03\nother = 4\n"
    reads, cells = pattern_check.parse_measures(text)
    assert reads == {(16, 2): 1.79}
    assert cells == {(1, 15, 3): 2.1e-03}


def test_garbled_log_line_raises():
    with pytest.raises(ValueError):
        pattern_check.parse_measures("read_16_2 = failed\n")
