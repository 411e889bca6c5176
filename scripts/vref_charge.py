#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vref_charge.py  VREF charge of a frame from the extracted array
# ------------------------------------------------------------------------------
"""Charge drawn from VREF over one full-scale frame, from the capacitances of
the extracted array. Every bottom plate is at VSS or VREF, every unit line at
VSS or VDDD, and the ramp floats from the hold edge to the result edge. Each
step of the thermometer charges the capacitors of the nets that are on VREF
after it, and each capacitor's share is kept apart by kind."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import unit_weights  # noqa: E402

UNITS = 256
ROWS = 16
COLUMNS = 16
DEFAULT_NETLIST = "build/extracted/ramp_array.spice"
DEFAULT_CORNER = "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"

# Fixed nets; the feeds' floating stubs count as VSS.
VREF_NETS = {"vref", "vref_drive"}
VSS_NETS = {"vss", "vss_decap", "0"}

KINDS = [
    ("unit", "MIM unit, bottom plate to ramp"),
    ("ramp_wiring", "bottom-plate wiring to ramp"),
    ("lane_row", "bottom plates of one row"),
    ("lane_other", "bottom plates of other rows"),
    ("bottom_vss", "bottom plate to VSS"),
    ("bottom_vref", "bottom plate to VREF rails"),
    ("own_line", "bottom plate to its own unit line"),
    ("other_line", "bottom plate to other unit lines"),
    ("other", "everything else"),
]


# ------------------------------------------------------------------------------
# Frame
# ------------------------------------------------------------------------------

def full_scale_frame(final_level=252):
    """Phase and raised units after each edge of the power deck's frame, p = 250."""
    states = []
    for row in range(ROWS):
        states.append(("coarse", set(range(16 * (row + 1)))))

    # the last row stays up one more edge, then the step-back to 241
    states.append(("step-back", set(range(241))))
    for level in range(242, final_level + 1):
        states.append(("fine", set(range(level))))
    states.append(("result", set()))
    return states


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def bottom_index(net):
    match = re.fullmatch(r"bottom_(\d+)", net)
    return int(match[1]) if match else None


def line_index(net):
    match = re.fullmatch(r"u_b_(\d+)", net)
    return int(match[1]) if match else None


def kind_of(first, second, is_mim):
    nets = sorted([first, second], key=lambda net: bottom_index(net) is None)
    unit = bottom_index(nets[0])
    if unit is None:
        return "other"
    other = nets[1]
    if other == "ramp":
        return "unit" if is_mim else "ramp_wiring"
    if bottom_index(other) is not None:
        same_row = unit // COLUMNS == bottom_index(other) // COLUMNS
        return "lane_row" if same_row else "lane_other"
    if other in VSS_NETS:
        return "bottom_vss"
    if other in VREF_NETS:
        return "bottom_vref"
    if line_index(other) is not None:
        return "own_line" if line_index(other) == unit else "other_line"
    return "other"


def capacitors(netlist_text, density, width_bias):
    """(net, net, farads, kind) for every extracted capacitor and MIM."""
    return [(first, second, farads, kind_of(first, second, is_mim))
            for first, second, farads, is_mim
            in unit_weights.capacitances(netlist_text, density, width_bias)
            if first != second]


# ------------------------------------------------------------------------------
# Charge
# ------------------------------------------------------------------------------

def voltages(raised, vref, vddd, ramp):
    def voltage(net):
        if net in VREF_NETS:
            return vref
        if net == "ramp":
            return ramp
        unit = bottom_index(net)
        if unit is not None:
            return vref if unit in raised else 0.0
        unit = line_index(net)
        if unit is not None:
            return 0.0 if unit in raised else vddd
        return 0.0
    return voltage


def ramp_coupling(caps, raised, vref, vddd, ramp_load):
    """Total ramp capacitance, and its charge from the driven nets."""
    total, driven = ramp_load, 0.0
    probe = voltages(raised, vref, vddd, 0.0)
    for first, second, farads, _ in caps:
        if "ramp" not in (first, second):
            continue
        other = second if first == "ramp" else first
        total += farads
        driven += farads * probe(other)
    return total, driven


def frame_charge(caps, vref, vddd, ramp_load, frame=None):
    """VREF charge of each kind over the frame."""
    frame = frame or full_scale_frame()
    by_kind = {name: 0.0 for name, _ in KINDS}
    before = voltages(set(), vref, vddd, 0.0)

    # the ramp is released at VSS with every unit low
    _, held = ramp_coupling(caps, set(), vref, vddd, ramp_load)

    for phase, state in frame:
        total, driven = ramp_coupling(caps, state, vref, vddd, ramp_load)
        ramp = 0.0 if phase == "result" or total == 0 else (driven - held) / total
        after = voltages(state, vref, vddd, ramp)
        for first, second, farads, kind in caps:
            for near, far in ((first, second), (second, first)):
                on_vref = near in VREF_NETS or (bottom_index(near) in state)
                if not on_vref:
                    continue
                change = (after(near) - before(near)) - (after(far) - before(far))
                by_kind[kind] += farads * change
        before = after
    return by_kind


def ideal_caps(caps):
    """The MIM units alone, with the ramp's own load kept."""
    return [cap for cap in caps if cap[3] == "unit"]


def ramp_ground(caps):
    return sum(farads for first, second, farads, _ in caps
               if "ramp" in (first, second)
               and (bottom_index(second if first == "ramp" else first) is None))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="VREF charge of a full-scale frame.")
    parser.add_argument("netlist", nargs="?", default=DEFAULT_NETLIST)
    parser.add_argument("--cap-corner", default=DEFAULT_CORNER)
    parser.add_argument("--vref", type=float, default=1.2)
    parser.add_argument("--vddd", type=float, default=1.8)
    parser.add_argument("--ramp-load", type=float, default=60.0,
                        help="ramp capacitance outside the array, fF")
    parser.add_argument("--rate", type=float, default=1e6, help="frames a second")
    arguments = parser.parse_args()

    density, width_bias = unit_weights.mim_density(os.path.expandvars(arguments.cap_corner))
    caps = capacitors(Path(arguments.netlist).read_text(), density, width_bias)
    load = arguments.ramp_load * 1e-15
    to_uw = arguments.vref * arguments.rate * 1e6

    by_kind = frame_charge(caps, arguments.vref, arguments.vddd, load)
    total = sum(by_kind.values())
    print(f"{'Kind':<36} {'pC a frame':>11} {'uW':>7}")
    for name, description in KINDS:
        print(f"{description:<36} {by_kind[name] * 1e12:>11.4f} {by_kind[name] * to_uw:>7.3f}")
    print(f"{'total':<36} {total * 1e12:>11.4f} {total * to_uw:>7.3f}")
    print()

    units = ideal_caps(caps)
    mim_total = sum(cap[2] for cap in units)
    ideal_kind = frame_charge(units, arguments.vref, arguments.vddd, load + ramp_ground(caps))
    ideal = sum(ideal_kind.values())
    print(f"{'ideal lanes (MIM units only)':<36} {ideal * 1e12:>11.4f} {ideal * to_uw:>7.3f}")
    print(f"{'C_array VREF^2 rate':<36} {mim_total * arguments.vref * 1e12:>11.4f} "
          f"{mim_total * arguments.vref * to_uw:>7.3f}")
    lanes = [cap for cap in caps if cap[3] == "lane_other"]
    per_unit = 2 * sum(cap[2] for cap in lanes) / UNITS
    print(f"{'mean coupling to other rows, fF':<36} {per_unit * 1e15:>11.3f}")
    print(f"{'ramp to VSS in the array, fF':<36} {ramp_ground(caps) * 1e15:>11.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
