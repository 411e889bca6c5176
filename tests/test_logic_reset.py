# ------------------------------------------------------------------------------
# test_logic_reset.py  reset test log parser and a controller without a reset
# ------------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import logic_reset as reset  # noqa: E402

# comp_en left out of the asynchronous reset
UNRESET_COMP_EN = """\
--- a/rtl/kerbstep_ctrl.sv
+++ b/rtl/kerbstep_ctrl.sv
@@ -221,7 +221,6 @@
     if (!arst_n) begin
       smp     <= 1'b0;
       rst     <= 1'b1;
-      comp_en <= 1'b0;
       done    <= 1'b0;
     end else begin
       smp     <= busy_next && edge_next < EdgeHold;
"""


def log(unknown=None, total=None, skip=()):
    """A testbench log with every case, unknown bits given by case index."""
    unknown = unknown or {}
    lines = []
    for index in range(27):
        if index in skip:
            continue
        pd, start, clock = reset.STATES[index % 3], reset.STATES[index // 3 % 3], reset.CLOCKS[index // 9]
        lines.append(f"case pd={pd} start={start} clock={clock} unknown={unknown.get(index, 0)} done=2")
    lines.append(f"unknown_outputs = {sum(unknown.values()) if total is None else total}")
    lines.append("benches/logic_reset.sv:157: $finish called at 2542000 (1ps)")
    return "\n".join(lines) + "\n"


def test_clean_log_reads_zero():
    total, cases = reset.parse(log())
    assert total == 0
    assert len(cases) == 27


def test_unknown_bits_are_summed_over_cases():
    total, cases = reset.parse(log({0: 3, 26: 256}))
    assert total == 259
    assert cases[("0", "0", "running")] == (3, 2)
    assert cases[("x", "x", "high")] == (256, 2)


@pytest.mark.parametrize("text", [
    log().replace("unknown_outputs = 0", "unknown_outputs = O"),
    log().replace("unknown_outputs = 0\n", ""),
    log().replace("unknown=0 done=2\n", "unknown= done=2\n", 1),
    log(skip=(13,)),
    log({4: 1}, total=0),
    log() + "unknown_outputs = 0\n",
    "",
])
def test_garbled_or_missing_lines_fail(text):
    with pytest.raises(reset.ResetError):
        reset.parse(text)


def test_register_left_out_of_reset_is_counted(tmp_path):
    for source in reset.SOURCES:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, tmp_path / source)
    subprocess.run(["patch", "-p1", "--quiet"], input=UNRESET_COMP_EN, text=True, cwd=tmp_path, check=True)

    total, cases = reset.parse(reset.simulate(tmp_path, tmp_path))
    assert total == 27
    assert all(unknown == 1 for unknown, _ in cases.values())


def test_compile_error_fails(tmp_path):
    for source in reset.SOURCES:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, tmp_path / source)
    path = tmp_path / "rtl/kerbstep_ctrl.sv"
    path.write_text(path.read_text().replace("endmodule", ""))
    with pytest.raises(reset.ResetError, match="iverilog failed"):
        reset.simulate(tmp_path, tmp_path)
