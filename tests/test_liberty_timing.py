# ------------------------------------------------------------------------------
# test_liberty_timing.py  Liberty table look-up for the bridges
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import liberty_timing as timing  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def text():
    return (CASES / "two_cells.lib").read_text()


def test_corner_point(text):
    found = timing.arc(text, "demo_inv", "Y", "A", 0.1, 0.001)
    assert found["cell_rise"] == pytest.approx(0.10)
    assert found["cell_fall"] == pytest.approx(0.05)


def test_between_points(text):
    found = timing.arc(text, "demo_inv", "Y", "A", 0.2, 0.006)
    assert found["cell_rise"] == pytest.approx(0.25)
    assert found["rise_transition"] == pytest.approx(0.08)


def test_rise_and_fall_are_not_swapped(text):
    found = timing.arc(text, "demo_inv", "Y", "A", 0.3, 0.011)
    assert found["cell_rise"] == pytest.approx(0.40)
    assert found["cell_fall"] == pytest.approx(0.35)
    assert found["fall_transition"] == pytest.approx(0.13)


def test_missing_cell_pin_or_arc_fails(text):
    with pytest.raises(timing.LibertyError):
        timing.arc(text, "demo_nand", "Y", "A", 0.1, 0.001)
    with pytest.raises(timing.LibertyError):
        timing.arc(text, "demo_inv", "Z", "A", 0.1, 0.001)
    with pytest.raises(timing.LibertyError):
        timing.arc(text, "demo_inv", "Y", "B", 0.1, 0.001)


def test_short_table_fails(text):
    with pytest.raises(timing.LibertyError):
        timing.arc(text, "demo_half", "Y", "A", 0.1, 0.001)


def test_expression_picks_corner_by_supply():
    per_corner = {"ss": {"x": 3.0}, "tt": {"x": 2.0}, "ff": {"x": 1.0}}
    assert timing.by_supply(per_corner, "x") == "{vdd < 1.71 ? 3.0000e-09 : vdd > 1.89 ? 1.0000e-09 : 2.0000e-09}"


def test_missing_liberty_fails(tmp_path):
    assert timing.main(["--lib-dir", str(tmp_path), "--out", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
