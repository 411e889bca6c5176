# ------------------------------------------------------------------------------
# test_spice_deck.py  decks built by the command benches
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spice_deck  # noqa: E402

LIBRARY = """* kit cells
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
m1 X A VGND VNB nfet w=1
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
m1 Y A VGND VNB nfet w=1
.ends
"""


def project(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/inner.inc").write_text("* inner\nr1 a b {rvalue}\n.model m d_cosim simulation=\"$ROOT/x.so\"\n")
    (tmp_path / "benches/deck.sp").write_text("deck title\n.include $ROOT/benches/inner.inc\n"
                                              "xbuf a 0 0 vdd vdd y sky130_fd_sc_hd__buf_2\n")
    library = tmp_path / "pdk" / spice_deck.KIT_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(LIBRARY)
    return tmp_path


def test_project_includes_are_read_in_with_root(tmp_path):
    root = project(tmp_path)
    text = spice_deck.compose(root / "benches/deck.sp", root, "/h.spice", "/n.spice", root / "pdk")
    lines = text.splitlines()
    assert lines[0] == "deck title"
    assert lines[1:3] == ['.include "/h.spice"', '.include "/n.spice"']
    assert f'simulation="{root}/x.so"' in text
    assert "r1 a b {rvalue}" in text
    assert "$ROOT" not in text
    assert ".subckt sky130_fd_sc_hd__buf_2" in text
    assert "inv_1" not in text
    assert lines[-1] == ".end"


def test_missing_include_or_kit_cell_fails(tmp_path):
    root = project(tmp_path)
    (root / "benches/deck.sp").write_text("t\n.include $ROOT/benches/gone.inc\n")
    with pytest.raises(spice_deck.DeckError):
        spice_deck.compose(root / "benches/deck.sp", root, "h", "n", root / "pdk")
    (root / "benches/deck.sp").write_text("t\nx1 a b sky130_fd_sc_hd__nand9_1\n")
    with pytest.raises(spice_deck.DeckError):
        spice_deck.compose(root / "benches/deck.sp", root, "h", "n", root / "pdk")


def test_a_file_that_includes_itself_fails(tmp_path):
    root = project(tmp_path)
    (root / "benches/deck.sp").write_text("t\n.include $ROOT/benches/deck.sp\n")
    with pytest.raises(spice_deck.DeckError):
        spice_deck.compose(root / "benches/deck.sp", root, "h", "n", root / "pdk")


def test_failed_runs_are_seen():
    assert spice_deck.failures("Note: fine\nError: no such vector v(x)\n") == ["Error: no such vector v(x)"]
    assert spice_deck.failures("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert spice_deck.failures("code_read = 3\nconversion 0.1 3\n") == []


def test_ngspice_failure_raises(tmp_path):
    with pytest.raises(spice_deck.DeckError):
        spice_deck.run("bad deck\n.include /nonexistent.spice\nv1 a 0 dc 1\n.control\nop\n.endc\n.end\n",
                       tmp_path, "bad")
    log = spice_deck.run("good deck\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n",
                         tmp_path, "good")
    assert "v(a) = 1" in log
