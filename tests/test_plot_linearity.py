# ------------------------------------------------------------------------------
# test_plot_linearity.py  the histogram plot refuses a broken table
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts/plot_linearity.py"


def table(rows):
    lines = ["code,hits,transition_v,dnl_lsb,inl_lsb", "0,100,,,"]
    for code in range(1, rows):
        dnl = "0.0" if code <= 254 else ""
        lines.append(f"{code},16,{0.0045 * code:.7f},{dnl},0.0")
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    data = tmp_path / "linearity.csv"
    data.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(data), str(tmp_path / "out.png")],
                          capture_output=True, text=True)


def test_whole_table_is_drawn(tmp_path):
    assert run(tmp_path, table(256)).returncode == 0
    assert (tmp_path / "out.png").stat().st_size > 1000


def test_short_or_garbled_table_fails(tmp_path):
    assert run(tmp_path, table(200)).returncode != 0
    assert run(tmp_path, table(256).replace("0,100", "0,many")).returncode != 0
    assert run(tmp_path, "").returncode != 0
