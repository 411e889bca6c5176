#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# conversion_figures.py  endpoint line and conversion errors
# ------------------------------------------------------------------------------
"""Read what the conversion deck printed and give its figures.

The endpoint line passes through the converter's own transitions into code 1
and code 255. An input's position p is in LSB on that line, so the transition
into code k lies at p = k. The error of a conversion is the distance of p
outside its code's bin, max(0, code - p, p - code - 1). The error of the
whole converter is the worst over the fixed inputs and the wake-up frames,
which are fixed inputs too. The deck also prints
its first estimate of each endpoint, and the code it read during and after
each power-down pulse with the code that must be held there."""

import math
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRIAL = re.compile(rf"^trial\s+(\d+)\s+({NUMBER})\s+({NUMBER})\s*$")
CONVERSION = re.compile(rf"^conversion\s+(\w+)\s+({NUMBER})\s+({NUMBER})\s*$")
ESTIMATE = re.compile(rf"^estimate\s+(\d+)\s+({NUMBER})\s*$")
HELD = re.compile(rf"^held\s+({NUMBER})\s+({NUMBER})\s*$")
BRACKET_LSB = 1 / 8

# two reads, in and after each of the two power-down pulses
HELD_READS = 4


class FigureError(Exception):
    pass


def error_lsb(code, position):
    """Distance of an input outside its code's bin, in LSB."""
    return max(0.0, code - position, position - code - 1)


def transition(trials, code):
    """The input at which the output first reaches code, and the bracket's width."""
    below = [level for level, result in trials if result < code]
    above = [level for level, result in trials if result >= code]
    if not below or not above:
        raise FigureError(f"the trials for code {code} do not bracket its transition")
    low, high = max(below), min(above)
    if low >= high:
        raise FigureError(f"the trials for code {code} are not monotonic: {low:.6g} gave less than {high:.6g}")
    return (low + high) / 2, high - low


class EndpointLine:
    def __init__(self, trials_1, trials_255):
        self.t1, width_1 = transition(trials_1, 1)
        self.t255, width_255 = transition(trials_255, 255)
        self.lsb = (self.t255 - self.t1) / 254
        if self.lsb <= 0:
            raise FigureError("the transition into 255 is not above the transition into 1")
        for code, width in ((1, width_1), (255, width_255)):
            if width > self.lsb * BRACKET_LSB * (1 + 1e-6):
                raise FigureError(f"the transition into {code} is bracketed to {width / self.lsb:.3f} LSB, not 1/8")

    def position(self, level):
        return 1 + (level - self.t1) / self.lsb


def parse_log(text):
    trials = {1: [], 255: []}
    conversions, estimates, held = {}, {}, []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("trial"):
            match = TRIAL.match(line)
            if not match or int(match[1]) not in trials:
                raise FigureError(f"unreadable trial line: {line!r}")
            trials[int(match[1])].append((float(match[2]), round(float(match[3]))))
        elif line.startswith("conversion"):
            match = CONVERSION.match(line)
            if not match:
                raise FigureError(f"unreadable conversion line: {line!r}")
            conversions.setdefault(match[1], []).append((float(match[2]), round(float(match[3]))))
        elif line.startswith("estimate"):
            match = ESTIMATE.match(line)
            if not match or int(match[1]) not in trials or int(match[1]) in estimates:
                raise FigureError(f"unreadable or repeated estimate line: {line!r}")
            estimates[int(match[1])] = float(match[2])
        elif line.startswith("held"):
            match = HELD.match(line)
            if not match:
                raise FigureError(f"unreadable held line: {line!r}")
            held.append((round(float(match[1])), round(float(match[2]))))
    return trials, conversions, estimates, held


def crossings(times, values, threshold, rising=None):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - threshold, values[index] - threshold
        if before < 0 <= after and rising in (None, True) or before >= 0 > after and rising in (None, False):
            fraction = before / (before - after)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def read_columns(text):
    """wrdata's columns: time and value for each vector in turn."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise FigureError(f"unreadable waveform line: {line[:60]!r}") from None
    if not rows or len(rows[0]) != 4 or any(len(row) != 4 for row in rows):
        raise FigureError("the decisions file does not hold two vectors")
    return [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]


def compare_margin(times, comparator, clock, threshold):
    """Smallest time from a comparator output change to the next rising clock edge."""
    edges = crossings(times, clock, threshold, rising=True)
    changes = crossings(times, comparator, threshold)
    margins = []
    for change in changes:
        later = [edge for edge in edges if edge > change]
        if later:
            margins.append(later[0] - change)
    if not margins:
        raise FigureError("the comparator output never changed before a clock edge")
    return min(margins)


def figures(log_text, decisions_text, vdd):
    trials, conversions, estimates, held = parse_log(log_text)
    line = EndpointLine(trials[1], trials[255])
    for kind in ("fixed", "wake_mid", "wake_row"):
        if kind not in conversions:
            raise FigureError(f"no {kind} conversion in the log")
    for kind in ("wake_mid", "wake_row"):
        if len(conversions[kind]) != 1:
            raise FigureError(f"{len(conversions[kind])} {kind} conversions in the log, not 1")
    if sorted(estimates) != [1, 255]:
        raise FigureError("the log does not hold one estimate of each endpoint")
    if len(held) != HELD_READS:
        raise FigureError(f"{len(held)} reads of the held code in the log, not {HELD_READS}")

    def worst(*kinds):
        return max(error_lsb(code, line.position(level)) for kind in kinds for level, code in conversions[kind])

    times, comparator, clock = read_columns(decisions_text)
    return {
        "error_lsb": worst("fixed", "wake_mid", "wake_row"),
        "wake_mid_error_lsb": worst("wake_mid"),
        "wake_row_error_lsb": worst("wake_row"),
        "compare_margin_ns": compare_margin(times, comparator, clock, vdd / 2) * 1e9,
        "pd_code_changes": sum(expected != read for expected, read in held),
        "lsb_mv": line.lsb * 1e3,
        "transition_1_mv": line.t1 * 1e3,
        "transition_255_mv": line.t255 * 1e3,
        "estimate_1_error_lsb": (estimates[1] - line.t1) / line.lsb,
        "estimate_255_error_lsb": (estimates[255] - line.t255) / line.lsb,
        "endpoint_trials": len(trials[1]) + len(trials[255]),
        "fixed_conversions": len(conversions["fixed"]),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        log_text = (folder / "run.log").read_text()
        decisions_text = (folder / "decisions.txt").read_text()
        values = figures(log_text, decisions_text, vdd)
    except (KeyError, ValueError) as error:
        print(f"conversion_figures: Error: bad or missing input: {error}")
        return 1
    except (OSError, FigureError) as error:
        print(f"conversion_figures: Error: {error}")
        return 1
    for name, value in values.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"conversion_figures: Error: {name} is not finite")
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
