# ------------------------------------------------------------------------------
# test_unit_line_timing.py  kit floor netlist and its OpenSTA figures
# ------------------------------------------------------------------------------

import os
import re
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import unit_line_timing as timing  # noqa: E402

LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def test_every_case_has_its_gates():
    chosen = timing.cases()
    text = timing.netlist(chosen)
    assert len(re.findall(r"^\s+sky130_fd_sc_hd__dfrtp_\d r\d+ ", text, re.M)) == len(chosen)
    gates = sum(fanout for _, _, _, fanout in chosen)
    assert len(re.findall(r"^\s+sky130_fd_sc_hd__a21oi_\d g\d+_\d+ ", text, re.M)) == gates
    assert text.count("output u") == gates


def test_buffered_cases_drive_through_their_buffer():
    text = timing.netlist([("dfrtp_1", "buf_8", "a21oi_2", 3)])
    assert "sky130_fd_sc_hd__buf_8 b0 (.A(q0), .X(drive0));" in text
    assert "assign drive0" not in text
    assert text.count(".A1(drive0)") == 3


@pytest.mark.skipif(shutil.which("sta") is None or not LIBERTY.is_file(),
                    reason="needs OpenSTA and the kit's tt Liberty")
def test_more_gates_are_slower():
    rows = {(row[0], row[1], row[2], row[3]): row[5] for row in timing.floor(str(LIBERTY))}
    direct = [rows[("dfrtp_2", None, "a21oi_2", fanout)] for fanout in timing.FANOUTS]
    assert direct == sorted(direct)
    assert rows[("dfrtp_1", None, "a21oi_4", 1)] == pytest.approx(0.587, abs=0.002)
