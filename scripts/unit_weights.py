#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# unit_weights.py  unit capacitances to the ramp, extracted array
# ------------------------------------------------------------------------------
"""Read the extracted ramp array and give each unit's capacitance to the ramp:
its MIM device plus every extracted capacitor between the ramp and that
unit's bottom-plate net. Units are raised in index order, so the transition
into code k lies where the first k weights, over the total, reach the held
input. The INL of the weights alone is taken on the line through the
transitions into codes 1 and 255."""

import os
import re
import sys
from pathlib import Path

UNITS = 256
RAMP = "ramp"
MIM = "sky130_fd_pr__cap_mim_m3_1"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(rf"^({NUMBER})([fapnum]?)(?:f|F)?$")


class WeightError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix, in farads."""
    match = VALUE.match(text.lower().replace("meg", "e6"))
    if not match:
        raise WeightError(f"unreadable capacitance {text!r}")
    return float(match[1]) * SCALE[match[2]]


def mim_density(header_text):
    """Area capacitance and width bias of the MIM at the header's cap corner."""
    found = re.search(r"\S*parameters_cap_(?:nom|low|high)\.spice", header_text)
    if not found:
        raise WeightError("the header includes no capacitor corner")
    text = Path(found[0].strip('"')).read_text()

    def parameter(name):
        match = re.search(rf"\.param\s+{name}\s*=\s*\{{({NUMBER})\+corner_factor\*({NUMBER})\}}", text)
        if not match:
            raise WeightError(f"no {name} in {found[0]}")
        return float(match[1]) + float(match[2])

    return parameter("sw_cap_mim_ca"), parameter("sw_cap_mim_dw")


def microns(text):
    """A MIM size as written in a netlist (2, 2u or 2e-06), in um."""
    number = value(text) if re.search(r"[a-z]$", text.lower()) else float(text)
    return number * 1e6 if number < 1e-3 else number


def capacitances(netlist_text, density, width_bias):
    """(net, net, farads, is_mim) for every capacitor and MIM of a flat netlist."""
    found = []
    for line in re.sub(r"\n\+", " ", netlist_text).splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        nodes = [node.lower() for node in words[1:3]]
        if kind == "x" and MIM in [word.lower() for word in words]:
            sizes = {key.lower(): number for key, number in re.findall(r"(?i)\b([wl])\s*=\s*(\S+)", line)}
            if {"w", "l"} - set(sizes):
                raise WeightError(f"a MIM without w and l: {line.strip()[:80]!r}")
            area = (microns(sizes["w"]) + width_bias * 1e6) * (microns(sizes["l"]) + width_bias * 1e6)
            found.append((nodes[0], nodes[1], density * area, True))
        elif kind == "c":
            if len(words) < 4:
                raise WeightError(f"a capacitor without a value: {line.strip()[:80]!r}")
            found.append((nodes[0], nodes[1], value(words[3]), False))
    return found


def weights(netlist_text, density, width_bias):
    """Capacitance of each unit to the ramp, in unit order, from a flat netlist."""
    mims, couplings = {}, {}
    for first, second, farads, is_mim in capacitances(netlist_text, density, width_bias):
        if RAMP not in (first, second) or first == second:
            continue
        other = second if first == RAMP else first
        if is_mim:
            mims.setdefault(other, []).append(farads)
        else:
            couplings[other] = couplings.get(other, 0.0) + farads

    result = []
    for index in range(UNITS):
        net = f"bottom_{index}"
        if len(mims.get(net, [])) != 1:
            raise WeightError(f"{len(mims.get(net, []))} MIM devices between the ramp and {net}, not 1")
        result.append(mims[net][0] + couplings.get(net, 0.0))
    return result


def figures(unit_weights):
    """Worst systematic deviation from the mean, in %, and the INL of the weights, in LSB."""
    mean = sum(unit_weights) / len(unit_weights)
    deviations = [weight / mean - 1 for weight in unit_weights]
    worst = max(deviations, key=abs)

    sums, total = [], 0.0
    for weight in unit_weights:
        total += weight
        sums.append(total)
    first, last = sums[0], sums[254]
    if last <= first:
        raise WeightError("the weights give no rising ramp")
    inl = [(sums[code - 1] - first) / (last - first) * 254 + 1 - code for code in range(1, 256)]
    return {
        "deviation_pct": abs(worst) * 100,
        "deviation_signed_pct": worst * 100,
        "inl_lsb": max(abs(error) for error in inl),
        "mean_ff": mean * 1e15,
        "min_ff": min(unit_weights) * 1e15,
        "max_ff": max(unit_weights) * 1e15,
    }


def main():
    try:
        netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        density, width_bias = mim_density(header_text)
        values = figures(weights(netlist_text, density, width_bias))
    except (KeyError, OSError, WeightError) as error:
        print(f"unit_weights: Error: {error}")
        return 1
    for name, number in values.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
