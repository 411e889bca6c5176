# ------------------------------------------------------------------------------
# test_plot_ramp_step.py  step sizes and settling times of the ramp plot
# ------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import plot_ramp_step as plot  # noqa: E402

LSB = plot.LSB
DELAY = 1e-9
HOLD = 0.6


def waveform(steps, tau, stop=620e-9, spacing=0.01e-9):
    """Ramp minus hold: exponential steps, in LSB, each starting 1 ns after its edge."""
    time = np.arange(0, stop + spacing / 2, spacing)
    level = np.zeros_like(time)
    for edge, size in steps:
        moving = time > edge + DELAY
        level[moving] += size * (1 - np.exp(-(time[moving] - edge - DELAY) / tau))
    return time, (100 + level) * LSB


def expected_settle(size, tau, band=0.25):
    return DELAY + tau * math.log(abs(size) / band)


def write_table(path, time, ramp, hold):
    lines = [" time v(ramp) v(vhold)"]
    lines += [f" {t:.6e} {r:.10e} {h:.10e}" for t, r, h in zip(time, ramp, hold)]
    path.write_text("\n".join(lines) + "\n")


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPTS / "plot_ramp_step.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("size, tau", [(16, 0.5e-9), (16, 1.0e-9), (-31, 0.5e-9), (1, 0.8e-9)])
def test_settling_of_an_exponential(size, tau):
    time, difference = waveform([(180e-9, size)], tau)
    result = plot.measure(time, difference, 180e-9, size)
    assert result["size"] == pytest.approx(size, rel=1e-3)
    assert result["settle"] == pytest.approx(expected_settle(size, tau), abs=0.02e-9)


def test_settled_value_is_the_level_after_the_step():
    time, difference = waveform([(180e-9, -31)], 0.5e-9)
    result = plot.measure(time, difference, 180e-9, -31)
    assert result["settled"] == pytest.approx(69 * LSB, rel=1e-6)


def test_step_outside_the_band_at_the_strobe_reads_the_strobe():
    time, difference = waveform([(180e-9, 31)], 3e-9)
    assert expected_settle(31, 3e-9) > plot.STROBE
    result = plot.measure(time, difference, 180e-9, 31)
    assert result["settle"] == pytest.approx(plot.STROBE)


def test_step_of_the_wrong_size_or_sign_fails():
    time, difference = waveform([(180e-9, 8)], 0.5e-9)
    with pytest.raises(plot.StepError):
        plot.measure(time, difference, 180e-9, 16)
    time, difference = waveform([(180e-9, 16)], 0.5e-9)
    with pytest.raises(plot.StepError):
        plot.measure(time, difference, 180e-9, -16)


def test_data_ending_before_the_strobe_fails():
    time, difference = waveform([(180e-9, 16)], 0.5e-9)
    keep = time < 185e-9
    with pytest.raises(plot.StepError):
        plot.settle_time(time[keep], np.abs(difference[keep]), 180e-9)


# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------

def bench_waveform():
    steps = [(edge, nominal) for edge, nominal, _ in plot.STEPS]
    time, difference = waveform(steps, 0.5e-9, spacing=0.1e-9)
    hold = np.full_like(time, HOLD)
    return time, difference + hold, hold


def test_whole_run_draws_the_plot(tmp_path):
    table, png = tmp_path / "ramp_step.txt", tmp_path / "ramp_step.png"
    write_table(table, *bench_waveform())
    result = run(table, png)
    assert result.returncode == 0, result.stderr
    assert png.stat().st_size > 10000
    printed = [float(line.split()[-2]) for line in result.stdout.splitlines()]
    expected = [expected_settle(nominal, 0.5e-9) * 1e9 for _, nominal, _ in plot.STEPS]
    assert printed == pytest.approx(expected, abs=0.01)


def test_missing_table_fails(tmp_path):
    result = run(tmp_path / "none.txt", tmp_path / "out.png")
    assert result.returncode != 0
    assert not (tmp_path / "out.png").exists()


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "ramp_step.txt"
    write_table(table, *bench_waveform())
    lines = table.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    table.write_text("\n".join(lines) + "\n")
    result = run(table, tmp_path / "out.png")
    assert result.returncode != 0
    assert not (tmp_path / "out.png").exists()


def test_table_without_the_hold_column_fails(tmp_path):
    table = tmp_path / "ramp_step.txt"
    time, ramp, _ = bench_waveform()
    table.write_text(" time v(ramp)\n" + "".join(f" {t:.6e} {r:.10e}\n" for t, r in zip(time, ramp)))
    assert run(table, tmp_path / "out.png").returncode != 0


def test_truncated_table_fails(tmp_path):
    table = tmp_path / "ramp_step.txt"
    time, ramp, hold = bench_waveform()
    keep = time < 400e-9
    write_table(table, time[keep], ramp[keep], hold[keep])
    assert run(table, tmp_path / "out.png").returncode != 0
