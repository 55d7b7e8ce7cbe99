import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent.parent / "tools"))

from results_table import worst


def test_one_sided_rows_take_the_value_nearest_their_bound():
    assert worst({"min": 12}, [30.0, 14.0, 20.0]) == 14.0
    assert worst({"min": 12}, [20.0, 14.0, 30.0]) == 14.0
    assert worst({"max": 1}, [0.2, 0.9, 0.5]) == 0.9
    assert worst({"max": 1}, [0.5, 0.9, 0.2]) == 0.9


def test_two_sided_rows_take_the_value_nearest_either_bound():
    row = {"min": 360, "max": 440}
    assert worst(row, [405.0, 451.5, 402.0]) == 451.5
    assert worst(row, [402.0, 451.5, 405.0]) == 451.5
    assert worst(row, [430.0, 365.0]) == 365.0
    assert worst(row, [365.0, 430.0]) == 365.0
