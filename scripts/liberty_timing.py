#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# liberty_timing.py  bridge delays and edges from the kit's Liberty
# ------------------------------------------------------------------------------
"""Write spice/liberty_timing.spice: the delays and edges that the XSPICE
bridges and the d_cosim controller take at each corner, read from the
sky130_fd_sc_hd Liberty of that corner."""

import argparse
import os
import re
import sys
from bisect import bisect_right
from pathlib import Path

# Liberty of each corner, and the supply that tells the corners apart in a deck
CORNERS = {
    "ss": ("ss_n40C_1v60", 1.62),
    "tt": ("tt_025C_1v80", 1.8),
    "ff": ("ff_100C_1v95", 1.98),
}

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


def by_supply(per_corner, key):
    """A numparam expression that picks the corner's value by its supply."""
    ss, tt, ff = (per_corner[name][key] for name in ("ss", "tt", "ff"))
    return f"{{vdd < 1.71 ? {ss * 1e-9:.4e} : vdd > 1.89 ? {ff * 1e-9:.4e} : {tt * 1e-9:.4e}}}"


def render(per_corner):
    keys = list(next(iter(per_corner.values())))
    width = max(len(key) for key in keys) + 2
    lines = [
        "*" + "-" * 78,
        "* liberty_timing.spice  bridge timing from the kit's Liberty",
        "*" + "-" * 78,
        "",
        "* Generated by scripts/liberty_timing.py from sky130_fd_sc_hd "
        + ", ".join(CORNERS[name][0] for name in ("ss", "tt", "ff")) + ".",
        "* The corner is told by its supply: below 1.71 V ss, above 1.89 V ff.",
        "",
    ]
    for name, (cell, pin, related, slew, load) in ARCS.items():
        lines.append(f"* {name}: {cell} {related} to {pin}, {slew:g} ns in, {load * 1000:g} fF out")
    lines.append("")
    for key in keys:
        lines.append(f".param {key:<{width}} = {by_supply(per_corner, key)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lib-dir", default=os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"))
    parser.add_argument("--out", default="spice/liberty_timing.spice")
    args = parser.parse_args(argv)
    per_corner = {}
    for name, (stem, _) in CORNERS.items():
        path = Path(args.lib_dir) / f"sky130_fd_sc_hd__{stem}.lib"
        if not path.is_file():
            print(f"liberty_timing: no Liberty {path}", file=sys.stderr)
            return 1
        try:
            per_corner[name] = corner_values(path.read_text())
        except LibertyError as error:
            print(f"liberty_timing: {path.name}: {error}", file=sys.stderr)
            return 1
    Path(args.out).write_text(render(per_corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
