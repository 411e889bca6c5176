#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# linearity.py  block runs, then the model's DNL and INL
# ------------------------------------------------------------------------------
"""Command bench linearity. The block runs write the model's parameters in
the run folder at this corner and seed, the model converts a uniform sweep
from 8 LSB below zero to 8 LSB above full scale in steps of 1/16 LSB, and
the histogram gives DNL, INL and missing codes on the endpoint line."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_runs  # noqa: E402

STEPS_PER_LSB = 16
MARGIN_LSB = 8


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    if not model_runs.MODEL.is_file():
        raise model_runs.ModelError(f"no {model_runs.MODEL}: run make model")
    params = model_runs.block_runs(folder)
    lsb = model_runs.ramp_lsb(model_runs.read_params(params.read_text()), vref)

    step = lsb / STEPS_PER_LSB
    count = (model_runs.CODES + 2 * MARGIN_LSB) * STEPS_PER_LSB
    start = -MARGIN_LSB * lsb
    levels = model_runs.sweep(start, step, count)
    codes = model_runs.convert(model_runs.MODEL, params, levels, folder, vref)
    figures = model_runs.linearity(start, step, codes)

    print(f"missing_codes = {figures['missing_codes']}")
    if "dnl" not in figures:
        first, last = figures["ends"]
        print(f"linearity: the sweep runs from code {first} to {last}, so DNL and INL have no endpoint line")
        return

    with open(folder / "linearity.csv", "w") as table:
        table.write("code,hits,transition_v,dnl_lsb,inl_lsb\n")
        for code in range(model_runs.CODES):
            dnl = figures["dnl"][code - 1] if 1 <= code <= 254 else ""
            inl = figures["inl"][code - 1] if code >= 1 else ""
            edge = f"{figures['transitions'][code]:.7f}" if code >= 1 else ""
            table.write(f"{code},{figures['hits'][code]},{edge},{dnl},{inl}\n")

    print(f"model_lsb_mv = {1000 * figures['lsb']:.5f}")
    print(f"transition_1_mv = {1000 * figures['transition_1']:.4f}")
    print(f"transition_255_mv = {1000 * figures['transition_255']:.4f}")
    print(f"dnl_lsb = {figures['dnl_lsb']:.4f}")
    print(f"inl_lsb = {figures['inl_lsb']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (model_runs.ModelError, OSError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
