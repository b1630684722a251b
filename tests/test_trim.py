import math

import pytest

from dunwakelna.data import MeasurementError
from dunwakelna.trim import pick_code, values


def rising(step_db=0.25, start_db=10.3):
    return {code: start_db + step_db * code for code in range(16)}


def test_picks_the_code_nearest_the_target():
    assert pick_code(rising(), 12.3) == 8
    assert pick_code(rising(), 10.0) == 0
    assert pick_code(rising(), 20.0) == 15


def test_a_gain_falling_with_code_is_read_the_same_way():
    gains = {code: 14.05 - 0.25 * code for code in range(16)}
    assert pick_code(gains, 12.3) == 7


def test_a_tie_takes_the_lower_code():
    gains = {code: 10.0 + 0.5 * code for code in range(16)}
    assert pick_code(gains, 12.25) == 4


def test_unequal_misses_in_both_orders():
    gains = {code: 8.0 for code in range(16)}
    gains[5], gains[6] = 12.2, 12.5
    assert pick_code(gains, 12.3) == 5
    gains[5], gains[6] = 12.5, 12.2
    assert pick_code(gains, 12.3) == 6


def test_a_missing_code_fails():
    gains = rising()
    del gains[9]
    with pytest.raises(MeasurementError):
        pick_code(gains)


def test_a_gain_that_is_not_a_number_fails():
    gains = rising()
    gains[3] = math.nan
    with pytest.raises(MeasurementError):
        pick_code(gains)


def test_search_lines_are_read_by_tag():
    text = "Circuit: * search\nsearch 0 10.5\nsearch 1 11.25\ncheck gain_min 9.9\n"
    assert values(text, "search") == {"0": 10.5, "1": 11.25}
    assert values(text, "check") == {"gain_min": 9.9}


@pytest.mark.parametrize("line", ["search 3", "search 3 12.1 dB", "search 3 twelve"])
def test_a_garbled_search_line_fails(line):
    with pytest.raises(MeasurementError):
        values(f"search 2 11.9\n{line}\n", "search")
