# ------------------------------------------------------------------------------
# test_unit_weights.py  unit capacitances read from an extracted array
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import unit_weights as weights  # noqa: E402

DENSITY = 2e-15
BIAS = 0.15e-6
UNIT = DENSITY * 2.15 * 2.15


def netlist(extra=None, skip=(), size="w=2 l=2"):
    """A flat array: one MIM a unit and a 0.5 fF strap coupling on each bottom plate."""
    extra = extra or {}
    lines = ["* extracted ramp_array", ".subckt ramp_array ramp vref vss"]
    for index in range(256):
        if index in skip:
            continue
        lines.append(f"X{index} ramp bottom_{index} sky130_fd_pr__cap_mim_m3_1 {size}")
        lines.append(f"C{index} bottom_{index} ramp {0.5 + extra.get(index, 0.0):.6f}f")
    lines += ["C900 ramp vss 30f", "C901 bottom_3 vss 2f", ".ends"]
    return "\n".join(lines) + "\n"


def test_equal_units_give_no_deviation_or_inl():
    values = weights.figures(weights.weights(netlist(), DENSITY, BIAS))
    assert values["deviation_pct"] == pytest.approx(0, abs=1e-9)
    assert values["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert values["mean_ff"] == pytest.approx(UNIT * 1e15 + 0.5, rel=1e-6)


def test_sizes_in_metres_read_the_same():
    values = weights.weights(netlist(size="W=2e-06 L=2e-06"), DENSITY, BIAS)
    assert values[0] == pytest.approx(UNIT + 0.5e-15, rel=1e-6)


def test_one_heavy_unit_counts_its_own_share():
    # 0.195 fF on a 9.745 fF unit is 2.0 %, less its own part of the mean
    values = weights.figures(weights.weights(netlist({100: 0.195}), DENSITY, BIAS))
    assert values["deviation_pct"] == pytest.approx(2.0 * 255 / 256, rel=0.01)
    assert values["deviation_signed_pct"] > 0


@pytest.mark.parametrize("heavy, light", [(10, 200), (200, 10)])
def test_worst_deviation_in_either_order(heavy, light):
    values = weights.figures(weights.weights(netlist({heavy: 0.146, light: -0.244}), DENSITY, BIAS))
    assert values["deviation_pct"] == pytest.approx(2.5, abs=0.02)
    assert values["deviation_signed_pct"] < 0


def test_lower_half_heavy_gives_a_known_bow():
    # units 0 to 127 at 1.01: the INL peaks near code 128 at 0.635 LSB
    unit = UNIT + 0.5e-15
    extra = {index: 0.01 * unit * 1e15 for index in range(128)}
    values = weights.figures(weights.weights(netlist(extra), DENSITY, BIAS))
    assert values["inl_lsb"] == pytest.approx(0.635, abs=0.01)


def test_missing_unit_fails():
    with pytest.raises(weights.WeightError):
        weights.weights(netlist(skip={37}), DENSITY, BIAS)


def test_garbled_capacitance_fails():
    text = netlist().replace("C5 bottom_5 ramp 0.500000f", "C5 bottom_5 ramp half")
    with pytest.raises(weights.WeightError):
        weights.weights(text, DENSITY, BIAS)


def test_header_without_capacitor_corner_fails():
    with pytest.raises(weights.WeightError):
        weights.mim_density(".param vdd=1.8\n")


def test_header_reads_the_corner_density(tmp_path):
    corner = tmp_path / "parameters_cap_low.spice"
    corner.write_text(".param sw_cap_mim_ca = {2e-15+corner_factor*-2.2e-16} + other\n"
                      ".param sw_cap_mim_dw = {1.5e-07+corner_factor*-9.5e-08} + other\n")
    density, bias = weights.mim_density(f'.include "{corner}"\n')
    assert density == pytest.approx(1.78e-15)
    assert bias == pytest.approx(0.55e-7)


def test_main_fails_without_inputs(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert weights.main() == 1
    assert "Error" in capsys.readouterr().out
