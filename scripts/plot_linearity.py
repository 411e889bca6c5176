#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_linearity.py  code histogram, DNL and INL of a linearity run
# ------------------------------------------------------------------------------

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    codes, hits, edges, dnl, inl = [], [], [], [], []
    with open(path) as table:
        for row in csv.DictReader(table):
            code = int(row["code"])
            codes.append(code)
            hits.append(int(row["hits"]))
            edges.append((code, float(row["transition_v"]))) if row["transition_v"] else None
            dnl.append((code, float(row["dnl_lsb"]))) if row["dnl_lsb"] else None
            inl.append((code, float(row["inl_lsb"]))) if row["inl_lsb"] else None
    if len(codes) != 256 or len(edges) != 255 or len(dnl) != 254 or len(inl) != 255:
        raise SystemExit(f"plot_linearity: {path} is not a whole linearity table")
    return codes, hits, edges, dnl, inl


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("png")
    parser.add_argument("--transfer", help="PNG of the transfer curve")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    codes, hits, edges, dnl, inl = read(arguments.table)
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True, dpi=100)
    # the end codes collect the sweep's margins, so they are left out
    top.bar(codes[1:255], hits[1:255], width=1.0, color="#4c72b0")
    top.set_ylabel("hits (1/16 LSB)")
    middle.step([code for code, _ in dnl], [value for _, value in dnl], where="mid", color="#dd8452")
    middle.set_ylabel("DNL (LSB)")
    middle.set_ylim(-0.6, 0.6)
    bottom.plot([code for code, _ in inl], [value for _, value in inl], color="#55a868")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_ylim(-0.6, 0.6)
    bottom.set_xlabel("code")
    bottom.set_xlim(0, 255)
    for axis in (top, middle, bottom):
        axis.grid(True, linewidth=0.3)
    if arguments.title:
        top.set_title(arguments.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.png)

    if arguments.transfer:
        levels, steps = [0.0], [0]
        for code, edge in edges:
            levels += [1000 * edge, 1000 * edge]
            steps += [code - 1, code]
        levels.append(levels[-1] + 1000 * (edges[-1][1] - edges[-2][1]))
        steps.append(255)
        figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
        axis.plot(levels, steps, color="#4c72b0", linewidth=0.8)
        axis.set_xlabel("input (mV)")
        axis.set_ylabel("code")
        axis.set_xlim(0, levels[-1])
        axis.set_ylim(0, 256)
        axis.grid(True, linewidth=0.3)
        if arguments.title:
            axis.set_title(arguments.title, fontsize=10)
        figure.tight_layout()
        figure.savefig(arguments.transfer)


if __name__ == "__main__":
    sys.exit(main())
