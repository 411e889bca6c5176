# ------------------------------------------------------------------------------
# test_vref_charge.py  VREF charge of a frame from extracted capacitances
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import vref_charge  # noqa: E402

VREF = 1.2
VDDD = 1.8
FEMTO = 1e-15


def charge(caps, frame, ramp_load=0.0):
    by_kind = vref_charge.frame_charge(caps, VREF, VDDD, ramp_load, frame)
    return sum(by_kind.values())


# ------------------------------------------------------------------------------
# Lane coupling
# ------------------------------------------------------------------------------

def test_lanes_raised_apart_pay_their_coupling_once():
    caps = [("bottom_0", "bottom_16", 5 * FEMTO, "lane_other")]
    frame = [("coarse", {0}), ("coarse", {0, 16}), ("result", set())]
    assert charge(caps, frame) == pytest.approx(5 * FEMTO * VREF)


def test_lanes_raised_together_pay_nothing():
    caps = [("bottom_0", "bottom_1", 5 * FEMTO, "lane_row")]
    frame = [("coarse", {0, 1}), ("result", set())]
    assert charge(caps, frame) == pytest.approx(0.0, abs=1e-24)


def test_lowering_a_neighbour_pays_again():
    caps = [("bottom_0", "bottom_16", 5 * FEMTO, "lane_other")]
    frame = [("coarse", {0}), ("coarse", {0, 16}), ("step-back", {0}), ("result", set())]
    assert charge(caps, frame) == pytest.approx(2 * 5 * FEMTO * VREF)


# ------------------------------------------------------------------------------
# Ground, unit lines and the floating ramp
# ------------------------------------------------------------------------------

def test_ground_capacitance_pays_once_a_rise():
    caps = [("bottom_3", "vss", 2 * FEMTO, "bottom_vss")]
    frame = [("coarse", {3}), ("step-back", set()), ("fine", {3}), ("result", set())]
    assert charge(caps, frame) == pytest.approx(2 * 2 * FEMTO * VREF)


def test_own_unit_line_swings_against_its_plate():
    caps = [("bottom_3", "u_b_3", 1 * FEMTO, "own_line")]
    frame = [("coarse", {3}), ("result", set())]
    assert charge(caps, frame) == pytest.approx(1 * FEMTO * (VREF + VDDD))


def test_floating_ramp_shares_the_step():
    unit = 10 * FEMTO
    caps = [("ramp", "bottom_0", unit, "unit")]
    frame = [("coarse", {0}), ("result", set())]
    assert charge(caps, frame, ramp_load=unit) == pytest.approx(unit * VREF / 2)


def test_kinds_follow_rows_of_the_thermometer():
    assert vref_charge.kind_of("bottom_0", "bottom_15", False) == "lane_row"
    assert vref_charge.kind_of("bottom_15", "bottom_16", False) == "lane_other"
    assert vref_charge.kind_of("ramp", "bottom_7", True) == "unit"
    assert vref_charge.kind_of("bottom_7", "ramp", False) == "ramp_wiring"
    assert vref_charge.kind_of("vref_drive", "bottom_7", False) == "bottom_vref"
    assert vref_charge.kind_of("u_b_8", "bottom_7", False) == "other_line"
