# ------------------------------------------------------------------------------
# test_plot_wakeup.py  frame edges and code of the wake-up plot
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import plot_wakeup as plot  # noqa: E402

SUPPLY = 1.8
PERIOD = 20e-9
EDGE = 0.2e-9
RELEASE = 160e-9
INPUT = 0.5674


def pulse(time, start, stop):
    """A logic pulse with linear edges of 0.2 ns, high from start to stop."""
    return SUPPLY * np.interp(time, [start, start + EDGE, stop, stop + EDGE], [0, 1, 1, 0], left=0, right=0)


def signals(wake=4, code=127, stop=1225e-9, done=True, release=RELEASE):
    """Clock edges at (k + 1/2) periods; the frame starts at the given edge after the release."""
    time = np.arange(0, stop, 0.05e-9)
    edges = (np.arange(int(stop / PERIOD) + 1) + 0.5) * PERIOD
    clock = sum(pulse(time, edge, edge + PERIOD / 2) for edge in edges)
    after = edges[edges > release]
    e0 = after[wake - 1]
    e48 = e0 + 48 * PERIOD
    columns = {
        "time":                time,
        "v(pd)":               pulse(time, 5e-9, release),
        "v(clk)":              clock,
        "v(xdut.clk_i)":       clock * (time > release),
        "v(ready)":            pulse(time, e0 - PERIOD + 0.8e-9, e0 + 0.8e-9),
        "v(done)":             pulse(time, e48 + 0.8e-9, e48 + PERIOD + 0.8e-9) if done else 0 * time,
        "v(code_value)":       np.where(time > e48 + 0.8e-9, code, 0.0),
        "v(xdut.xcore.ramp)":  np.clip((time - e0 - 13 * PERIOD) / (30 * PERIOD), 0, 1) * 0.57,
        "v(xdut.xcore.vhold)": np.full_like(time, 0.567),
        "v(vin_src)":          np.full_like(time, INPUT),
    }
    return columns, e0


def write_table(path, columns):
    names = ["time", *plot.NAMES]
    lines = [" " + " ".join(names)]
    data = np.column_stack([columns[name] for name in names])
    lines += [" " + " ".join(f"{value:.8e}" for value in row) for row in data[::4]]
    path.write_text("\n".join(lines) + "\n")


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPTS / "plot_wakeup.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_frame_at_the_fourth_edge():
    columns, e0 = signals()
    result = plot.frame(columns)
    assert result["wake"] == 4
    assert result["release"] == pytest.approx(RELEASE + EDGE / 2, abs=1e-12)
    assert result["e0"] == pytest.approx(e0 + EDGE / 2, abs=1e-12)
    assert result["e12"] == pytest.approx(e0 + 12 * PERIOD + EDGE / 2, abs=1e-12)
    assert result["e48"] == pytest.approx(e0 + 48 * PERIOD + EDGE / 2, abs=1e-12)
    assert result["e49"] == pytest.approx(e0 + 49 * PERIOD + EDGE / 2, abs=1e-12)
    assert result["period"] == pytest.approx(PERIOD, rel=1e-6)
    assert result["code"] == 127
    assert result["input"] == pytest.approx(INPUT)


@pytest.mark.parametrize("wake", [2, 3, 5])
def test_frame_at_another_edge_is_counted(wake):
    columns, e0 = signals(wake=wake, stop=1300e-9)
    result = plot.frame(columns)
    assert result["wake"] == wake
    assert result["e0"] == pytest.approx(e0 + EDGE / 2, abs=1e-12)


def test_code_is_read_after_e48():
    columns, _ = signals(code=200)
    assert plot.frame(columns)["code"] == 200


def test_release_in_the_high_half_counts_from_the_release():
    columns, e0 = signals(release=155e-9)
    result = plot.frame(columns)
    assert result["wake"] == 4
    assert result["e0"] == pytest.approx(e0 + EDGE / 2, abs=1e-12)


def test_missing_done_fails():
    columns, _ = signals(done=False)
    with pytest.raises(plot.FrameError):
        plot.frame(columns)


def test_data_ending_before_e49_fails():
    columns, _ = signals(stop=1205e-9)
    with pytest.raises(plot.FrameError):
        plot.frame(columns)


def test_pd_never_released_fails():
    columns, _ = signals()
    columns["v(pd)"] = np.full_like(columns["time"], SUPPLY)
    with pytest.raises(plot.FrameError):
        plot.frame(columns)


# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------

def test_whole_run_draws_the_plot(tmp_path):
    table, png = tmp_path / "wakeup_frame.txt", tmp_path / "wakeup_frame.png"
    write_table(table, signals()[0])
    result = run(table, png)
    assert result.returncode == 0, result.stderr
    assert "(edge 4 after release)" in result.stdout and "code 127" in result.stdout
    assert png.stat().st_size > 10000


def test_missing_table_fails(tmp_path):
    result = run(tmp_path / "none.txt", tmp_path / "out.png")
    assert result.returncode != 0
    assert not (tmp_path / "out.png").exists()


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "wakeup_frame.txt"
    write_table(table, signals()[0])
    lines = table.read_text().splitlines()
    lines[700] = " ".join(lines[700].split()[:-1])
    table.write_text("\n".join(lines) + "\n")
    result = run(table, tmp_path / "out.png")
    assert result.returncode != 0
    assert not (tmp_path / "out.png").exists()


def test_table_without_a_column_fails(tmp_path):
    table = tmp_path / "wakeup_frame.txt"
    columns = signals()[0]
    write_table(table, columns)
    text = table.read_text().replace("v(done)", "v(dome)", 1)
    table.write_text(text)
    assert run(table, tmp_path / "out.png").returncode != 0
