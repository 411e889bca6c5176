#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_reset.py  controller reset test in Icarus
# ------------------------------------------------------------------------------
"""Compile the controller with its reset testbench in Icarus, run it, and
print the number of output bits that were x or z after reset."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/kerbstep_ctrl.sv", "rtl/kerbstep_clock_gate.sv", "benches/logic_reset.sv"]
CASES = 27
STATES = ("0", "1", "x")
CLOCKS = ("running", "low", "high")
CASE = re.compile(r"case pd=([01x]) start=([01x]) clock=(running|low|high) unknown=(\d+) done=(\d+)")
TOTAL = re.compile(r"unknown_outputs = (\d+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


class ResetError(Exception):
    pass


def parse(text):
    """Total unknown output bits and the cases, from the testbench's log."""
    cases, totals = {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        case = CASE.fullmatch(line)
        total = TOTAL.fullmatch(line)
        if case:
            key = case.group(1, 2, 3)
            if key in cases:
                raise ResetError(f"case listed twice: {line!r}")
            cases[key] = (int(case[4]), int(case[5]))
        elif total:
            totals.append(int(total[1]))
        else:
            raise ResetError(f"unparsed line: {line!r}")

    if len(totals) != 1:
        raise ResetError(f"expected one unknown_outputs line, found {len(totals)}")
    expected = {(pd, start, clock) for pd in STATES for start in STATES for clock in CLOCKS}
    if set(cases) != expected:
        raise ResetError(f"{len(expected - set(cases))} of {CASES} cases missing from the log")
    if sum(unknown for unknown, _ in cases.values()) != totals[0]:
        raise ResetError("unknown_outputs is not the sum of the cases")
    return totals[0], cases


def simulate(root, work):
    """Compile and run the testbench, giving the simulator's output."""
    image = Path(work) / "logic_reset.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(root / source) for source in SOURCES]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True, timeout=120)
        if compiled.returncode != 0:
            raise ResetError(f"iverilog failed:\n{compiled.stderr[-2000:]}")
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    except FileNotFoundError as error:
        raise ResetError(f"missing tool: {error.filename}") from error
    except subprocess.TimeoutExpired as error:
        raise ResetError(f"timed out: {' '.join(error.cmd)}") from error
    if ran.returncode != 0:
        raise ResetError(f"vvp exited with {ran.returncode}:\n{ran.stdout[-1000:]}{ran.stderr[-1000:]}")
    return ran.stdout


def main():
    work = os.environ.get("SIGNOFF_DIR")
    try:
        if work:
            output = simulate(ROOT, work)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                output = simulate(ROOT, scratch)
        total, cases = parse(output)
    except ResetError as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1

    for (pd, start, clock), (unknown, done) in sorted(cases.items()):
        if unknown:
            print(f"pd {pd}, start {start}, clock {clock}: {unknown} output bits unknown")
    frames = sum(done for _, done in cases.values())
    print(f"reset_cases = {len(cases)}")
    print(f"frames_after_release = {frames}")
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
