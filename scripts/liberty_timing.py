#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# liberty_timing.py  bridge delays and edges from the kit's Liberty
# ------------------------------------------------------------------------------
"""Write spice/liberty_timing.spice: the delays and edges that the XSPICE
bridges and the d_cosim controller take, read from every sky130_fd_sc_hd
Liberty file of the kit. The simulation picks the file nearest its own
process, temperature and supply."""

import argparse
import os
import re
import sys
from bisect import bisect_right
from pathlib import Path

# Liberty file names: process, temperature and supply
LIBERTY = re.compile(r"sky130_fd_sc_hd__(ss|tt|ff)_(n?\d+)C_(\d)v(\d\d)\.lib")

# name: (cell, output pin, related pin, input slew ns, load pF)
ARCS = {
    "flop":   ("sky130_fd_sc_hd__dfrtp_1", "Q", "CLK", 0.10, 0.010),
    "decode": ("sky130_fd_sc_hd__a21oi_1", "Y", "B1", 0.15, 0.005),
}


class LibertyError(Exception):
    pass


def block(text, start):
    """The text inside the braces that open at or after start."""
    open_at = text.index("{", start)
    depth = 0
    for position in range(open_at, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[open_at + 1:position]
    raise LibertyError("unbalanced braces")


def numbers(text):
    return [float(word) for word in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", text)]


def table(group, name):
    """index_1, index_2 and the value rows of one table of a timing group."""
    match = re.search(rf"\b{name}\s*\(\s*\"?[\w.]*\"?\s*\)\s*\{{", group)
    if not match:
        raise LibertyError(f"no {name} table")
    body = block(group, match.start())
    index_1 = re.search(r"index_1\s*\(\s*\"([^\"]*)\"", body)
    index_2 = re.search(r"index_2\s*\(\s*\"([^\"]*)\"", body)
    values = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
    if not (index_1 and index_2 and values):
        raise LibertyError(f"{name} table is not two-dimensional")
    first, second = numbers(index_1[1]), numbers(index_2[1])
    flat = numbers(values[1])
    if len(flat) != len(first) * len(second):
        raise LibertyError(f"{name} table has {len(flat)} values for {len(first)} by {len(second)}")
    rows = [flat[i * len(second):(i + 1) * len(second)] for i in range(len(first))]
    return first, second, rows


def interpolate(first, second, rows, x, y):
    """Bilinear interpolation, extrapolating linearly beyond the table."""

    def bracket(axis, value):
        index = min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    i, u = bracket(first, x)
    j, v = bracket(second, y)
    low = rows[i][j] * (1 - v) + rows[i][j + 1] * v
    high = rows[i + 1][j] * (1 - v) + rows[i + 1][j + 1] * v
    return low * (1 - u) + high * u


def arc(text, cell, pin, related, slew, load):
    """Worst rise and fall delay and transition of one arc, in ns."""
    match = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text)
    if not match:
        raise LibertyError(f"no cell {cell}")
    cell_text = block(text, match.start())
    pin_match = re.search(rf"\bpin\s*\(\s*\"?{re.escape(pin)}\"?\s*\)\s*\{{", cell_text)
    if not pin_match:
        raise LibertyError(f"{cell} has no pin {pin}")
    pin_text = block(cell_text, pin_match.start())
    found = {}
    for timing in re.finditer(r"\btiming\s*\(\s*\)\s*\{", pin_text):
        group = block(pin_text, timing.start())
        if not re.search(rf"related_pin\s*:\s*\"?{re.escape(related)}\"?\s*;", group):
            continue
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            if re.search(rf"\b{name}\s*\(", group):
                value = interpolate(*table(group, name), slew, load)
                found[name] = max(found.get(name, value), value)
    missing = [name for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition") if name not in found]
    if missing:
        raise LibertyError(f"{cell} {related} to {pin} has no {', '.join(missing)}")
    return found


def corner_values(text):
    values = {}
    for name, (cell, pin, related, slew, load) in ARCS.items():
        for key, value in arc(text, cell, pin, related, slew, load).items():
            values[f"{name}_{key}"] = value
    return values

# ------------------------------------------------------------------------------
# Corner choice
# ------------------------------------------------------------------------------

def liberty_corners(lib_dir):
    """Process, temperature, supply and path of every Liberty file of the kit."""
    corners = []
    for path in sorted(Path(lib_dir).glob("sky130_fd_sc_hd__*.lib")):
        match = LIBERTY.fullmatch(path.name)
        if match:
            temp = -int(match[2][1:]) if match[2].startswith("n") else int(match[2])
            corners.append((match[1], temp, int(match[3]) + int(match[4]) / 100, path))
    return corners


def nearest(values, value):
    """The value of a set nearest to another, the lower one on a tie."""
    return min(sorted(values), key=lambda candidate: abs(candidate - value))


def choose(corners, process, temp, vdd):
    """The Liberty corner of a simulation: its process (sf and fs take tt), then
    the nearest temperature of that process, then the nearest supply there."""
    process = process if process in ("ss", "ff") else "tt"
    own = [corner for corner in corners if corner[0] == process]
    if not own:
        raise LibertyError(f"no Liberty file for process {process}")
    temp = nearest({corner[1] for corner in own}, temp)
    vdd = nearest({corner[2] for corner in own if corner[1] == temp}, vdd)
    return next(corner for corner in own if corner[1] == temp and corner[2] == vdd)


def pick(name, values, choices):
    """A numparam expression that gives choices[i] where name is nearest values[i]."""
    if len(values) == 1:
        return choices[0]
    middle = len(values) // 2
    threshold = (values[middle - 1] + values[middle]) / 2
    return (f"({name} <= {threshold:g} ? {pick(name, values[:middle], choices[:middle])}"
            f" : {pick(name, values[middle:], choices[middle:])})")


def chain(name, choices):
    """A numparam expression that gives choices[i] where name is i."""
    text = choices[-1]
    for index in range(len(choices) - 2, -1, -1):
        text = f"{name} < {index + 0.5:g} ? {choices[index]} : {text}"
    return text


def selection(corners):
    """The numparam expression of the chosen corner's index, as choose() picks it."""
    by_process = []
    for process in ("ss", "tt", "ff"):
        own = [corner for corner in corners if corner[0] == process]
        by_temp = []
        for temp in sorted({corner[1] for corner in own}):
            supplies = sorted(corner for corner in own if corner[1] == temp)
            by_temp.append(pick("vdd", [corner[2] for corner in supplies],
                                [str(corners.index(corner)) for corner in supplies]))
        by_process.append(pick("timing_temp", sorted({corner[1] for corner in own}), by_temp))
    return pick("timing_process", [-1, 0, 1], by_process)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def render(corners, values):
    keys = list(values[0])
    width = max(len(key) for key in keys) + 2
    lines = [
        "*" + "-" * 78,
        "* liberty_timing.spice  bridge timing from the kit's Liberty",
        "*" + "-" * 78,
        "",
        "* Generated by scripts/liberty_timing.py from the sky130_fd_sc_hd Liberty files below.",
        "",
    ]
    for name, (cell, pin, related, slew, load) in ARCS.items():
        lines.append(f"* {name}: {cell} {related} to {pin}, {slew:g} ns in, {load * 1000:g} fF out")
    lines += [
        "",
        "* process from the kit's threshold shifts, sf and fs as tt",
        ".param timing_process = {sw_vth0_sky130_fd_pr__nfet_01v8 < 0"
        " ? (sw_vth0_sky130_fd_pr__pfet_01v8 > 0 ? 1 : 0)"
        " : (sw_vth0_sky130_fd_pr__pfet_01v8 < 0 ? -1 : 0)}",
        "",
        "* numparam can't read the temperature, so this block sets timing_temp from",
        "* the simulator's own and reads the circuit again before any analysis",
        ".param timing_temp = 25",
        ".control",
        "alterparam timing_temp = $temp",
        "reset",
        ".endc",
        "",
        "* corner: the process's nearest temperature, then its nearest supply",
    ]
    lines += [f"*   {index:<3} {corner[3].stem.replace('sky130_fd_sc_hd__', '')}" for index, corner in enumerate(corners)]
    lines += ["", f".param timing_corner = {{{selection(corners)}}}", ""]
    for key in keys:
        seconds = [f"{value[key] * 1e-9:.4e}" for value in values]
        lines.append(f".param {key:<{width}} = {{{chain('timing_corner', seconds)}}}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lib-dir", default=os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"))
    parser.add_argument("--out", default="spice/liberty_timing.spice")
    args = parser.parse_args(argv)
    corners = liberty_corners(args.lib_dir)
    if {corner[0] for corner in corners} != {"ss", "tt", "ff"}:
        print(f"liberty_timing: no ss, tt and ff Liberty in {args.lib_dir}", file=sys.stderr)
        return 1
    values = []
    for corner in corners:
        try:
            values.append(corner_values(corner[3].read_text()))
        except LibertyError as error:
            print(f"liberty_timing: {corner[3].name}: {error}", file=sys.stderr)
            return 1
    Path(args.out).write_text(render(corners, values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
