# ------------------------------------------------------------------------------
# test_model_runs.py  linearity of a sweep, parameter file, model runs
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_runs  # noqa: E402

LSB = 0.0045
STEP = LSB / 16
START = -8 * LSB
COUNT = (256 + 16) * 16


def converter(transitions):
    """Codes of the sweep for a converter with the given transitions (into 1..255)."""
    levels = model_runs.sweep(START, STEP, COUNT)
    return [sum(1 for edge in transitions if level >= edge) for level in levels]


def ideal():
    return [LSB * code for code in range(1, 256)]


def test_ideal_converter_has_no_dnl_inl_or_missing_code():
    figures = model_runs.linearity(START, STEP, converter(ideal()))
    assert figures["dnl_lsb"] <= 1 / 16 + 2e-3
    assert figures["inl_lsb"] <= 1 / 16 + 2e-3
    assert figures["missing_codes"] == 0
    assert figures["lsb"] == pytest.approx(LSB, rel=1e-3)


def test_wide_code_gives_its_dnl_and_its_neighbour_the_opposite():
    edges = ideal()
    edges[100] += 0.5 * LSB                     # code 100 gains half an LSB, code 101 loses it
    figures = model_runs.linearity(START, STEP, converter(edges))
    assert figures["dnl"][100 - 1] == pytest.approx(0.5, abs=0.07)
    assert figures["dnl"][101 - 1] == pytest.approx(-0.5, abs=0.07)
    assert figures["dnl_lsb"] == pytest.approx(0.5, abs=0.07)


def test_worst_dnl_is_found_in_both_orders():
    for first, second in ((0.25, -0.375), (-0.375, 0.25)):
        edges = ideal()
        edges[60] += first * LSB
        edges[180] += second * LSB
        figures = model_runs.linearity(START, STEP, converter(edges))
        assert figures["dnl_lsb"] == pytest.approx(0.375, abs=0.07)


def test_missing_code_is_counted():
    edges = ideal()
    edges[49] = edges[50]                       # code 50 has no width
    figures = model_runs.linearity(START, STEP, converter(edges))
    assert figures["missing_codes"] == 1
    assert figures["dnl"][50 - 1] == pytest.approx(-1, abs=1e-9)


def test_bow_gives_its_inl_with_sign():
    # transitions bowed upwards by 0.4 LSB at mid-scale, so the codes there come late
    edges = [LSB * (code + 0.4 * math.sin(math.pi * (code - 1) / 254)) for code in range(1, 256)]
    figures = model_runs.linearity(START, STEP, converter(edges))
    assert figures["inl_lsb"] == pytest.approx(0.4, abs=0.07)
    assert figures["inl"][128 - 1] == pytest.approx(0.4, abs=0.07)


def test_offset_and_gain_are_left_out():
    edges = [0.005 + 1.02 * edge for edge in ideal()]
    figures = model_runs.linearity(START, STEP, converter(edges))
    assert figures["dnl_lsb"] <= 1 / 16 + 1e-3
    assert figures["inl_lsb"] <= 1 / 16 + 1e-3
    assert figures["lsb"] == pytest.approx(1.02 * LSB, rel=2e-3)


def test_sweep_that_misses_an_end_gives_missing_codes_alone():
    codes = [min(code, 200) for code in converter(ideal())]
    figures = model_runs.linearity(START, STEP, codes)
    assert figures["missing_codes"] == 54
    assert "dnl" not in figures and "inl_lsb" not in figures
    with pytest.raises(model_runs.ModelError):
        model_runs.linearity(START, STEP, [])


def test_model_output_is_read_and_checked():
    assert model_runs.read_codes("0.1 3\n0.2 4\n", [0.1, 0.2]) == [3, 4]
    for text in ("0.1 3\n", "0.1 3\n0.2\n", "0.1 3\n0.2 256\n", "0.1 3\n0.3 4\n", "0.1 x\n0.2 4\n"):
        with pytest.raises((model_runs.ModelError, ValueError)):
            model_runs.read_codes(text, [0.1, 0.2])


def test_parameter_file_is_read_whole():
    table = model_runs.read_params("# corner tt\nunit_ff 0 9.5\nunit_ff 1 9.7\nramp_par_ff 0 120\n")
    assert table == {"unit_ff": [9.5, 9.7], "ramp_par_ff": [120.0]}
    for text in ("unit_ff 0\n", "unit_ff 0 nan\n", "unit_ff 0 1\nunit_ff 0 2\n",
                 "unit_ff 0 1\nunit_ff 2 1\n", "unit_ff zero 1\n"):
        with pytest.raises(model_runs.ModelError):
            model_runs.read_params(text)


def test_ramp_lsb_follows_the_parasitic():
    params = {"unit_ff": [10.0] * 256, "ramp_par_ff": [256 * 10.0 / 19]}
    assert model_runs.ramp_lsb(params, 1.2) == pytest.approx(1.2 * 0.95 / 256, rel=1e-9)
    with pytest.raises(model_runs.ModelError):
        model_runs.ramp_lsb({"unit_ff": [0.0] * 256, "ramp_par_ff": [0.0]}, 1.2)
