#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_runs.py  model conversions and the linearity of a sweep
# ------------------------------------------------------------------------------
"""Conversions through the built model, and the linearity of a uniform input
sweep. The sweep's code histogram gives each code's width, and the
transitions follow from the count of inputs below each code, so a code that
appears out of order still counts in its own bin. DNL and INL are taken on
the line through the transitions into codes 1 and 255."""

import math
import subprocess
import sys
from pathlib import Path

CODES = 256
ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build/model/kerbstep_model_tb"


class ModelError(Exception):
    pass


def block_runs(folder):
    """Parameters of this corner and seed, written by the block decks in the run folder."""
    params = Path(folder) / "model_params.txt"
    done = subprocess.run([sys.executable, str(ROOT / "scripts/model_params.py"), str(params)],
                          cwd=ROOT, capture_output=True, text=True)
    (Path(folder) / "model_params.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not params.is_file():
        last = " / ".join((done.stdout + done.stderr).strip().splitlines()[-2:])
        raise ModelError(f"the block runs failed: {last}")
    return params


def convert(binary, params, levels, folder, vref=1.2, period_ns=20.0, name="model"):
    """The model's code for each input level, in order."""
    folder = Path(folder)
    inputs, outputs = folder / f"{name}_inputs.txt", folder / f"{name}_codes.txt"
    inputs.write_text("".join(f"{level:.9f}\n" for level in levels))
    outputs.unlink(missing_ok=True)
    command = [str(binary), f"+model_params={params}", f"+inputs={inputs}", f"+codes={outputs}",
               f"+vref={vref}", f"+period_ns={period_ns}"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not outputs.is_file():
        last = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise ModelError(f"the model stopped: {' / '.join(last)}")
    return read_codes(outputs.read_text(), levels)


def read_codes(text, levels):
    codes = []
    for line in text.splitlines():
        words = line.split()
        if len(words) != 2:
            raise ModelError(f"unreadable model output line {line!r}")
        level, code = float(words[0]), int(words[1])
        if not 0 <= code < CODES:
            raise ModelError(f"model code {code} out of range")
        codes.append((level, code))
    if len(codes) != len(levels):
        raise ModelError(f"the model converted {len(codes)} of {len(levels)} inputs")
    for (level, _), asked in zip(codes, levels):
        if abs(level - asked) > 1e-8:
            raise ModelError(f"the model converted {level} where {asked} was asked")
    return [code for _, code in codes]


def sweep(start, step, count):
    return [start + step * index for index in range(count)]


def linearity(start, step, codes):
    """DNL, INL and missing codes of a uniform sweep, endpoint-corrected.

    DNL and INL need the transitions into codes 1 and 255 inside the sweep,
    so a sweep that does not reach code 0 below and code 255 above gives the
    missing codes alone."""
    if step <= 0 or not codes:
        raise ModelError("the sweep is empty or does not rise")
    hits = [0] * CODES
    for code in codes:
        hits[code] += 1
    missing = sum(1 for count in hits[1:CODES - 1] if count == 0)

    # without both ends there is no endpoint line, so only the missing codes
    if codes[0] != 0 or codes[-1] != CODES - 1:
        return {"hits": hits, "missing_codes": missing, "ends": (codes[0], codes[-1])}

    # transition into code k: the first level past every input coded below k
    transition = [start + step * (sum(hits[:code]) - 0.5) for code in range(CODES)]
    width = (transition[CODES - 1] - transition[1]) / (CODES - 2)
    if width <= 0:
        raise ModelError("the transition into 255 is not above the transition into 1")
    dnl = [hits[code] * step / width - 1 for code in range(1, CODES - 1)]
    inl = [(transition[code] - transition[1]) / width - (code - 1) for code in range(1, CODES)]
    return {
        "lsb": width,
        "hits": hits,
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": max(abs(value) for value in dnl),
        "inl_lsb": max(abs(value) for value in inl),
        "missing_codes": missing,
        "ends": (0, CODES - 1),
        "transitions": transition,
        "transition_1": transition[1],
        "transition_255": transition[CODES - 1],
    }


def ramp_lsb(params, vref=1.2):
    """Nominal step of the ramp from the parameters, to size a sweep."""
    units = sum(params["unit_ff"])
    total = units + params["ramp_par_ff"][0]
    if not units > 0 or not total > 0 or not math.isfinite(total):
        raise ModelError("the parameters give no ramp")
    return vref * units / total / CODES


def read_params(text):
    """The parameter file as lists by key."""
    table = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != 3:
            raise ModelError(f"unreadable parameter line {line!r}")
        try:
            index, value = int(words[1]), float(words[2])
        except ValueError:
            raise ModelError(f"unreadable parameter line {line!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"parameter {words[0]} {index} is not finite")
        entries = table.setdefault(words[0], {})
        if index in entries:
            raise ModelError(f"parameter {words[0]} {index} given twice")
        entries[index] = value
    lists = {}
    for key, entries in table.items():
        if sorted(entries) != list(range(len(entries))):
            raise ModelError(f"parameter {key} has gaps in its indices")
        lists[key] = [entries[index] for index in range(len(entries))]
    return lists
