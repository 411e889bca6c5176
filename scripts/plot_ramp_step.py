#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_ramp_step.py  ramp steps and their settling, for the datasheet
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

import wrdata_table

# nominal LSB, band and windows of the ramp_step measurement
LSB     = 4.47e-3
BAND    = 0.25
STROBE  = 10e-9
WINDOW  = (30e-9, 39e-9)
BEFORE  = (-10e-9, -1e-9)

# edges e4, e8 and e10 of the ramp_step bench: time, nominal step in LSB, title
STEPS = (
    (180e-9,  16, "Coarse, 240 to 256 units"),
    (340e-9, -31, "Step-back, 256 to 225"),
    (420e-9,   1, "Fine, 239 to 240"),
)


class StepError(Exception):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def window_mean(time, values, start, stop):
    """Mean of the samples from start to stop, as the bench's own measurement takes it."""
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise StepError(f"no time point from {start * 1e9:.1f} ns to {stop * 1e9:.1f} ns")
    return float(values[inside].mean())


def settle_time(time, error, edge, band=BAND, strobe=STROBE):
    """Edge to the last crossing into the band up to the strobe; the strobe if still outside."""
    if time[-1] < edge + strobe:
        raise StepError(f"the data ends before the strobe at {(edge + strobe) * 1e9:.1f} ns")
    at_strobe = float(np.interp(edge + strobe, time, error))
    if at_strobe > band:
        return strobe
    outside = np.flatnonzero((error > band) & (time >= edge) & (time <= edge + strobe))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - edge)


def measure(time, difference, edge, nominal, lsb=LSB):
    """Settled levels around one step, its size in LSB and its settling time to the band."""
    before = window_mean(time, difference, edge + BEFORE[0], edge + BEFORE[1])
    after = window_mean(time, difference, edge + WINDOW[0], edge + WINDOW[1])
    size = (after - before) / lsb
    if abs(size - nominal) > 0.1 * abs(nominal):
        raise StepError(f"step at {edge * 1e9:.0f} ns is {size:.2f} LSB, {nominal} LSB expected")
    error = np.abs(difference - after) / lsb
    return {"edge": edge, "size": size, "settled": after,
            "settle": settle_time(time, error, edge)}


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def draw(columns, results, png, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = columns["time"]
    ramp = columns["v(ramp)"]
    difference = ramp - columns["v(vhold)"]
    figure, axes = plt.subplots(2, len(results), figsize=(6.4, 4.6), dpi=100,
                                gridspec_kw={"height_ratios": (3, 2)})

    for column, (result, (_, _, name)) in enumerate(zip(results, STEPS)):
        edge = result["edge"]
        shown = (time >= edge - 3e-9) & (time <= edge + 16e-9)
        start = (time[shown] - edge) * 1e9
        strobe = STROBE * 1e9

        top, bottom = axes[0][column], axes[1][column]
        settled_ramp = window_mean(time, ramp, edge + WINDOW[0], edge + WINDOW[1])
        top.axhspan((settled_ramp - BAND * LSB) * 1e3, (settled_ramp + BAND * LSB) * 1e3,
                    color="#55a868", alpha=0.35, linewidth=0)
        top.plot(start, ramp[shown] * 1e3, color="#4c72b0", linewidth=1.2)
        top.set_title(f"{name}\n{result['size']:+.2f} LSB", fontsize=9)

        tail = (difference[shown] - result["settled"]) / LSB
        bottom.axhspan(-BAND, BAND, color="#55a868", alpha=0.35, linewidth=0)
        bottom.plot(start, tail, color="#4c72b0", linewidth=1.2)
        bottom.set_ylim(-1.5, 1.5)
        bottom.set_xlabel("ns after the edge", fontsize=8)
        settle = result["settle"] * 1e9
        bottom.axvline(settle, color="#c44e52", linewidth=0.8)
        bottom.annotate(f"{settle:.2f} ns", (settle, -1.3), xytext=(3, 0),
                        textcoords="offset points", fontsize=8, color="#c44e52")

        for axis in (top, bottom):
            axis.axvline(strobe, color="black", linestyle="--", linewidth=0.8)
            axis.set_xlim(-3, 16)
            axis.grid(True, linewidth=0.3)
            axis.tick_params(labelsize=8)
        top.annotate("strobe", (strobe, 1.0), xycoords=("data", "axes fraction"),
                     xytext=(2, -10), textcoords="offset points", fontsize=8)

    axes[0][0].set_ylabel("ramp (mV)", fontsize=8)
    axes[1][0].set_ylabel("ramp - hold from\nsettled (LSB)", fontsize=8)
    figure.suptitle(f"{title}\nshaded: settled value \u00b1 {BAND} LSB, dashed: strobe", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, metadata={"Software": None})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the ramp steps of a ramp_step_plot run.")
    parser.add_argument("table")
    parser.add_argument("png")
    parser.add_argument("--title", default="Ramp steps, extracted array, typical corner")
    arguments = parser.parse_args()

    try:
        columns = wrdata_table.read(arguments.table, ("v(ramp)", "v(vhold)"))
        difference = columns["v(ramp)"] - columns["v(vhold)"]
        results = [measure(columns["time"], difference, edge, nominal) for edge, nominal, _ in STEPS]
    except (wrdata_table.TableError, StepError) as error:
        print(f"plot_ramp_step: {error}", file=sys.stderr)
        return 1

    for result in results:
        print(f"step at {result['edge'] * 1e9:.0f} ns of {result['size']:.3f} LSB: "
              f"within {BAND} LSB after {result['settle'] * 1e9:.3f} ns")
    draw(columns, results, arguments.png, arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
