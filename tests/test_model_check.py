# ------------------------------------------------------------------------------
# test_model_check.py  transistor codes and the code difference
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_check  # noqa: E402
import model_runs  # noqa: E402

LOG = """Circuit: model_check testbench
code_read           =  1.000000000e+00
conversion 0.011133 1
conversion 0.35 78
conversion 1.124414 2.530000000e+02
"""


def test_conversions_are_read_in_order():
    assert model_check.transistor_codes(LOG) == [(0.011133, 1), (0.35, 78), (1.124414, 253)]


def test_garbled_or_missing_conversions_fail():
    for text in ("no conversions here\n", "conversion 0.35\n", "conversion 0.35 77.5\n",
                 "conversion 0.35 300\n", "conversion x 3\n"):
        with pytest.raises(model_runs.ModelError):
            model_check.transistor_codes(text)


def test_code_error_is_the_largest_difference_in_both_orders():
    assert model_check.code_error([10, 20, 30], [10, 22, 29]) == 2
    assert model_check.code_error([10, 22, 29], [10, 20, 30]) == 2
    assert model_check.code_error([5, 6], [5, 6]) == 0


def test_unequal_runs_fail():
    with pytest.raises(model_runs.ModelError):
        model_check.code_error([1, 2, 3], [1, 2])
    with pytest.raises(model_runs.ModelError):
        model_check.code_error([], [])
