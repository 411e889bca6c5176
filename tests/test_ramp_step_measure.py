# ------------------------------------------------------------------------------
# test_ramp_step_measure.py  ramp step measurements on known waveforms
# ------------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"

LSB = 4.47e-3
UNIT = 9.245e-15
REFERENCE = 1.2
UNITS = 256
DELAY_NS = 1.0
STROBE_NS = 10.0

FIGURES = ("settle_ns", "settle_tight_ns", "strobe_error_lsb", "parasitic_ff", "parasitic_swing_ff")


def step_lsb(units, parasitic):
    return abs(units) * UNIT * REFERENCE / (UNITS * UNIT + parasitic) / LSB


def settle_ns(size_lsb, tau_ns, band):
    """Edge to the last time outside the band, for an exponential that starts 1 ns late."""
    time = DELAY_NS + tau_ns * math.log(size_lsb / band)
    return min(time, STROBE_NS)


def strobe_lsb(size_lsb, tau_ns):
    return size_lsb * math.exp(-(STROBE_NS - DELAY_NS) / tau_ns)


def run(case):
    result = subprocess.run(["ngspice", "-b", f"{case}.sp"], cwd=CASES,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_slowest_step_last():
    code, figures = run("ramp_step_rising")
    size = step_lsb(1, 100e-15)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(settle_ns(size, 1.5, 0.25), abs=0.02)
    assert figures["settle_tight_ns"] == pytest.approx(settle_ns(size, 1.5, 0.05), abs=0.02)
    assert figures["strobe_error_lsb"] == pytest.approx(strobe_lsb(size, 1.5), rel=0.02)
    assert figures["parasitic_ff"] == pytest.approx(112, abs=0.5)
    assert figures["parasitic_swing_ff"] == pytest.approx(12, abs=0.5)


def test_slowest_step_first():
    code, figures = run("ramp_step_falling")
    size = step_lsb(16, 112e-15)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(settle_ns(size, 1.0, 0.25), abs=0.02)
    assert figures["settle_tight_ns"] == pytest.approx(settle_ns(size, 1.0, 0.05), abs=0.02)
    assert figures["strobe_error_lsb"] == pytest.approx(strobe_lsb(size, 1.0), rel=0.02)
    assert figures["parasitic_ff"] == pytest.approx(112, abs=0.5)
    assert figures["parasitic_swing_ff"] == pytest.approx(12, abs=0.5)


def test_step_still_outside_at_strobe():
    code, figures = run("ramp_step_unsettled")
    size = step_lsb(31, 100e-15)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(STROBE_NS, abs=1e-6)
    assert figures["settle_tight_ns"] == pytest.approx(STROBE_NS, abs=1e-6)
    assert figures["strobe_error_lsb"] == pytest.approx(strobe_lsb(size, 3.0), rel=0.02)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["ramp_step_short", "ramp_step_wrong_step"])
def test_bad_run_prints_no_figure(case):
    code, figures = run(case)
    assert code != 0
    assert figures == {}
