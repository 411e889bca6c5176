#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_check.py  model against transistors at fixed inputs
# ------------------------------------------------------------------------------
"""Command bench model_check. The block runs give the model its parameters
at this corner and seed, the whole converter converts the fixed inputs of
benches/model_check.sp on the transistors, and the model converts the same
levels. The figure is the largest code difference."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_runs  # noqa: E402
import spice_deck  # noqa: E402

DECK = model_runs.ROOT / "benches/model_check.sp"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CONVERSION = re.compile(rf"^conversion\s+({NUMBER})\s+({NUMBER})\s*$")


def transistor_codes(log):
    """The (level, code) pairs that the whole-converter deck printed."""
    found = []
    for line in log.splitlines():
        if line.strip().startswith("conversion"):
            match = CONVERSION.match(line.strip())
            if not match:
                raise model_runs.ModelError(f"unreadable conversion line {line.strip()!r}")
            code = float(match[2])
            if code != round(code) or not 0 <= code < model_runs.CODES:
                raise model_runs.ModelError(f"code {match[2]} is not a code")
            found.append((float(match[1]), int(code)))
    if not found:
        raise model_runs.ModelError("the deck printed no conversion")
    return found


def code_error(transistors, model):
    if len(transistors) != len(model) or not model:
        raise model_runs.ModelError("the two runs converted different inputs")
    return max(abs(first - second) for first, second in zip(transistors, model))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    if not model_runs.MODEL.is_file():
        raise model_runs.ModelError(f"no {model_runs.MODEL}: run make model")

    params = model_runs.block_runs(folder)
    deck = spice_deck.compose(DECK, model_runs.ROOT, os.environ["SIGNOFF_HEADER"],
                              os.environ["SIGNOFF_NETLIST"])
    log = spice_deck.run(deck, folder, "model_check_transistors", minutes=25)
    pairs = transistor_codes(log)
    levels = [level for level, _ in pairs]
    model = model_runs.convert(model_runs.MODEL, params, levels, folder, vref)

    for (level, code), modelled in zip(pairs, model):
        print(f"input {level:.6f} V  transistors {code}  model {modelled}")

    # analog quantities of this sample beside the counts
    table = model_runs.read_params(params.read_text())
    for index, common in enumerate(table["cmp_vcm_v"]):
        print(f"offset_at_{round(1000 * common)}_mv = {table['cmp_offset_mv'][index]:.4f}")
    print(f"model_lsb_mv = {1000 * model_runs.ramp_lsb(table, vref):.5f}")
    print(f"inputs = {len(levels)}")
    print(f"code_error_lsb = {code_error([code for _, code in pairs], model)}")


if __name__ == "__main__":
    try:
        main()
    except (model_runs.ModelError, spice_deck.DeckError, OSError, KeyError, ValueError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        sys.exit(1)
