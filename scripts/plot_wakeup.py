#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_wakeup.py  first frame after a power-down release, for the datasheet
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

import wrdata_table

LOGIC = (
    ("v(pd)",          "pd"),
    ("v(clk)",         "clk"),
    ("v(xdut.clk_i)",  "clk_i"),
    ("v(ready)",       "ready"),
    ("v(done)",        "done"),
)
RAMP  = "v(xdut.xcore.ramp)"
HOLD  = "v(xdut.xcore.vhold)"
CODE  = "v(code_value)"
INPUT = "v(vin_src)"
NAMES = tuple(name for name, _ in LOGIC) + (RAMP, HOLD, CODE, INPUT)


class FrameError(Exception):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def crossings(time, values, threshold, rising):
    """Times at which values cross the threshold in one direction, interpolated."""
    before, after = values[:-1], values[1:]
    if rising:
        index = np.flatnonzero((before < threshold) & (after >= threshold))
    else:
        index = np.flatnonzero((before >= threshold) & (after < threshold))
    fraction = (threshold - before[index]) / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frame(columns):
    """Release, frame edges e0, e12, e48 and e49, and the code loaded at e48."""
    time = columns["time"]
    threshold = 0.5 * float(columns["v(clk)"].max())

    releases = crossings(time, columns["v(pd)"], threshold, rising=False)
    if releases.size == 0:
        raise FrameError("pd is never released")
    release = float(releases[-1])

    edges = crossings(time, columns["v(clk)"], threshold, rising=True)
    edges = edges[edges > release]
    dones = crossings(time, columns["v(done)"], threshold, rising=True)
    dones = dones[dones > release]
    if dones.size == 0:
        raise FrameError("done never rises after the release")

    # done leaves its flop at e48, so e48 is the last clock edge before it
    last = np.flatnonzero(edges < dones[0])
    if last.size == 0 or last[-1] < 48:
        raise FrameError("done rises less than 49 clock edges after the release")
    e48 = int(last[-1])
    if e48 + 1 >= edges.size:
        raise FrameError("the data ends before e49")
    first = e48 - 48

    period = float(np.median(np.diff(edges)))
    code = float(np.interp(edges[e48] + period / 2, time, columns[CODE]))
    return {
        "release": release,
        "edges":   edges,
        "wake":    first + 1,
        "e0":      float(edges[first]),
        "e12":     float(edges[first + 12]),
        "e48":     float(edges[e48]),
        "e49":     float(edges[e48 + 1]),
        "period":  period,
        "code":    int(round(code)),
        "input":   float(np.interp(edges[first + 12], time, columns[INPUT])),
    }


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def draw(columns, result, png, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = columns["time"] * 1e9
    figure, (logic, analog, output) = plt.subplots(
        3, 1, figsize=(6.4, 6.0), dpi=100, sharex=True,
        gridspec_kw={"height_ratios": (1.5, 1.3, 0.8)})

    # logic traces, each scaled to its own swing
    levels = []
    for row, (name, label) in enumerate(reversed(LOGIC)):
        values = columns[name] / max(float(columns[name].max()), 1e-3)
        logic.plot(time, row * 1.25 + values, color="#4c72b0", linewidth=0.7)
        levels.append((row * 1.25 + 0.5, label))
    logic.set_yticks([level for level, _ in levels], [label for _, label in levels], fontsize=8)
    logic.set_ylim(-0.3, len(LOGIC) * 1.25 + 0.3)

    clock_row = [label for _, label in reversed(LOGIC)].index("clk") * 1.25
    for count, edge in enumerate(result["edges"][:result["wake"]], start=1):
        logic.annotate(str(count), (edge * 1e9, clock_row + 1.05), ha="center", fontsize=6)

    analog.plot(time, columns[RAMP], color="#4c72b0", linewidth=1.0, label="ramp")
    analog.plot(time, columns[HOLD], color="#dd8452", linewidth=1.0, label="hold")
    analog.set_ylabel("V", fontsize=8)
    analog.legend(fontsize=8, loc="upper right", frameon=False)

    output.step(time, columns[CODE], where="post", color="#55a868", linewidth=1.0)
    output.set_ylabel("code", fontsize=8)
    output.set_ylim(-10, 280)
    output.set_yticks([0, 128, 255])
    output.annotate(f"code {result['code']}", (result["e48"] * 1e9, result["code"]),
                    xytext=(-6, 8), textcoords="offset points", ha="right", fontsize=8)
    output.set_xlabel("time (ns)", fontsize=8)

    marks = (
        (result["release"], "release",  ":",  "right"),
        (result["e0"],      "e0",       "--", "left"),
        (result["e12"],     "e12 hold", "--", "center"),
        (result["e48"],     "e48 done", "--", "right"),
    )
    for moment, label, style, alignment in marks:
        for axis in (logic, analog, output):
            axis.axvline(moment * 1e9, color="#c44e52", linestyle=style, linewidth=0.8)
        logic.annotate(label, (moment * 1e9, 1.0), xycoords=("data", "axes fraction"),
                       xytext=(0, 3), textcoords="offset points", ha=alignment, fontsize=8,
                       color="#c44e52")

    for axis in (logic, analog, output):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    output.set_xlim((result["release"] - 2 * result["period"]) * 1e9,
                    (result["e49"] + result["period"] / 4) * 1e9)
    figure.suptitle(f"{title}\ne0 at edge {result['wake']} after release, "
                    f"input {result['input'] * 1e3:.1f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, metadata={"Software": None})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the frame of a wakeup_plot run.")
    parser.add_argument("table")
    parser.add_argument("png")
    parser.add_argument("--title", default="First frame after power-down, whole converter, typical corner")
    arguments = parser.parse_args()

    try:
        columns = wrdata_table.read(arguments.table, NAMES)
        result = frame(columns)
    except (wrdata_table.TableError, FrameError) as error:
        print(f"plot_wakeup: {error}", file=sys.stderr)
        return 1

    print(f"release at {result['release'] * 1e9:.2f} ns, e0 at {result['e0'] * 1e9:.2f} ns "
          f"(edge {result['wake']} after release), e48 at {result['e48'] * 1e9:.2f} ns, "
          f"code {result['code']}, input {result['input'] * 1e3:.2f} mV")
    draw(columns, result, arguments.png, arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
