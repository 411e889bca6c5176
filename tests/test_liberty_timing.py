# ------------------------------------------------------------------------------
# test_liberty_timing.py  Liberty table look-up for the bridges
# ------------------------------------------------------------------------------

import os
import re
import subprocess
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


# ------------------------------------------------------------------------------
# Corner choice
# ------------------------------------------------------------------------------

CORNERS = [("ff", 100, 1.65, Path("ff_100C_1v65")), ("ff", 100, 1.95, Path("ff_100C_1v95")),
           ("ff", -40, 1.95, Path("ff_n40C_1v95")), ("ss", -40, 1.60, Path("ss_n40C_1v60")),
           ("ss", 100, 1.60, Path("ss_100C_1v60")), ("tt", 25, 1.80, Path("tt_025C_1v80"))]


@pytest.mark.parametrize("process, temp, vdd, expected", [
    ("ff", 105, 1.62, "ff_100C_1v65"),
    ("ff", 105, 1.98, "ff_100C_1v95"),
    ("ff", -40, 1.62, "ff_n40C_1v95"),
    ("ss", -40, 1.98, "ss_n40C_1v60"),
    ("ss", 105, 1.62, "ss_100C_1v60"),
    ("sf", 25, 1.8, "tt_025C_1v80"),
    ("fs", 105, 1.62, "tt_025C_1v80"),
])
def test_choose_by_process_temperature_and_supply(process, temp, vdd, expected):
    assert timing.choose(CORNERS, process, temp, vdd)[3].name == expected


def test_choose_does_not_depend_on_the_order_of_files():
    assert timing.choose(CORNERS[::-1], "ff", 60, 1.8)[3].name == timing.choose(CORNERS, "ff", 60, 1.8)[3].name


def test_pick_gives_the_nearest_value():
    expression = timing.pick("x", [-1, 0, 1], ["a", "b", "c"])
    assert expression == "(x <= -0.5 ? a : (x <= 0.5 ? b : c))"


def test_choose_without_the_process_fails():
    with pytest.raises(timing.LibertyError):
        timing.choose([corner for corner in CORNERS if corner[0] != "ss"], "ss", -40, 1.62)


# The committed file is evaluated by ngspice itself, at the kit's process
# parameters, so the numparam expression and its start-up block are tested too.
GENERATED = Path(__file__).resolve().parents[1] / "spice" / "liberty_timing.spice"
KIT = Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined/continuous"))

DECK = """liberty corner look-up
.param corner_factor=1
.param process_mc_factor=1
.param MC_PR_SWITCH=0
.include {kit}/parameters_fet_{process}.spice
.temp {temp}
.param vdd={vdd}
.include {generated}
vcorner corner 0 {{timing_corner}}
rcorner corner 0 1
.control
op
print v(corner)
.endc
.end
"""


def listed_corner(name):
    """A corner of the generated file's list, as liberty_corners gives it."""
    match = re.fullmatch(r"(\w\w)_(n?\d+)C_(\d)v(\d\d)", name)
    temp = -int(match[2][1:]) if match[2].startswith("n") else int(match[2])
    return match[1], temp, int(match[3]) + int(match[4]) / 100, Path(name)


@pytest.mark.parametrize("process, temp, vdd", [
    ("tt", 25, 1.8), ("ss", -40, 1.62), ("ff", 105, 1.98), ("ff", 105, 1.62),
    ("ff", -40, 1.98), ("tt", 105, 1.8), ("sf", 25, 1.8), ("fs", 25, 1.8),
])
def test_generated_file_picks_the_corner_in_ngspice(tmp_path, process, temp, vdd):
    listed = dict(re.findall(r"(?m)^\*\s+(\d+)\s+(\w+)$", GENERATED.read_text()))
    assert listed, "the generated file lists no corners"
    deck = tmp_path / "lookup.sp"
    deck.write_text(DECK.format(kit=KIT, process=process, temp=temp, vdd=vdd, generated=GENERATED))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    found = re.search(r"v\(corner\)\s*=\s*(\S+)", done.stdout)
    assert found, done.stdout + done.stderr
    expected = timing.choose([listed_corner(name) for name in listed.values()], process, temp, vdd)
    assert listed[str(round(float(found[1])))] == expected[3].name


def test_missing_liberty_fails(tmp_path):
    assert timing.main(["--lib-dir", str(tmp_path), "--out", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
