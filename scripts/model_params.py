#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_params.py  block runs for the behavioural model's parameters
# ------------------------------------------------------------------------------
"""Run the sampler, ramp and comparator decks at one corner and sample, and
write the behavioural model's parameter file from their figures."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DECKS = ("sampler", "ramp", "comparator")
DECK_MINUTES = 10

UNITS = 256
SAMPLER_LEVELS = (0.05, 0.3, 0.6, 0.9, 1.1)
COMMON_MODES = (0.05, 0.2, 0.35, 0.6, 0.8, 0.95, 1.1)
OVERDRIVES_MV = (0.45, 2, 10, 50)
DELAY_COMMON_MODES = (0.05, 0.6, 1.1)
OFFSET_RANGE_MV = 25
EVALUATION = 10e-9
LOST = 2 * EVALUATION
# measured ramp steps and their sizes in units
RAMP_STEPS = {"coarse": 16, "back": -31, "fine": 1}
STEP_TOLERANCE = 0.05

# tail of a settling step used for its time constant, as a fraction of the step
TAIL_FROM = 0.3
TAIL_TO = 0.01

# ngspice's print names a vector of another plot with the plot's name first
FIGURE = re.compile(r"^\s*(?:[A-Za-z]+\d*\.)?([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)
# a decision that never comes leaves the delay measure without a target;
# the comparator deck then prints 1 s for it
MAY_FAIL = re.compile(r"^\s*error:\s*measure\s+delay\s+trig\(targ\)\s*:\s*out of interval\s*$", re.IGNORECASE)


class ParameterError(Exception):
    pass


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def figures(text):
    """Every `name = number` line of a log, the last one of a name kept."""
    values = {}
    for line in text.splitlines():
        if ERROR.match(line) and not MAY_FAIL.match(line):
            raise ParameterError(f"ngspice reported: {line.strip()[:120]}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            number = float(word)
        except ValueError:
            raise ParameterError(f"{name} is not a number: {word!r}") from None
        if not math.isfinite(number):
            raise ParameterError(f"{name} is not finite: {word!r}")
        values[name] = number
    return values


def scalar(values, name):
    if name not in values:
        raise ParameterError(f"no {name} in the log")
    return values[name]


def series(values, stem, count, first=0):
    """stem_first to stem_(first + count - 1), every one present."""
    return [scalar(values, f"{stem}_{index}") for index in range(first, first + count)]


def samples(values, stem):
    """Paired stem_time_N and stem_error_N from 0 up to the first gap."""
    times, errors = [], []
    while f"{stem}_time_{len(times)}" in values:
        index = len(times)
        times.append(values[f"{stem}_time_{index}"])
        errors.append(scalar(values, f"{stem}_error_{index}"))
    if f"{stem}_error_{len(times)}" in values:
        raise ParameterError(f"{stem}_error_{len(times)} has no time")
    return times, errors


# ------------------------------------------------------------------------------
# Derived figures
# ------------------------------------------------------------------------------

def ramp_charge(levels, reset_level, bottom_charged, top_charged, charge, reference):
    """Unit weights and parasitic from a staircase and two known charges.

    levels[L] is the settled ramp with L units raised, after the charge went
    on at the bottom (from reset_level to levels[0]) and before it came off
    at the top (from levels[-1] to top_charged). All in volts and farads.
    Returns the weights in raise order, the parasitic at 0 V and its slope.
    """
    if len(levels) != UNITS + 1:
        raise ParameterError(f"{len(levels)} staircase levels, not {UNITS + 1}")
    rise_bottom = bottom_charged - reset_level
    fall_top = levels[-1] - top_charged
    if rise_bottom <= 0 or fall_top <= 0:
        raise ParameterError("a known charge did not move the ramp its own way")

    # capacitance at the middle of each charged step, linear in voltage
    bottom = charge / rise_bottom
    top = charge / fall_top
    middle_bottom = (bottom_charged + reset_level) / 2
    middle_top = (levels[-1] + top_charged) / 2
    slope = (top - bottom) / (middle_top - middle_bottom)
    total = bottom - slope * middle_bottom

    def stored(level):
        return total * level + 0.5 * slope * level * level

    weights = [(stored(high) - stored(low)) / reference for low, high in zip(levels, levels[1:])]
    bad = [index for index, weight in enumerate(weights) if not weight > 0]
    if bad:
        raise ParameterError(f"unit {bad[0]} did not raise the ramp")
    return weights, total - sum(weights), slope


def settling(times, errors, step):
    """Time constant and start of the exponential through a step's tail.

    errors are the ramp less its settled value at times after the unit
    line's edge, and step is the settled value less the one before. The
    tail runs from the last sample beyond TAIL_FROM of the step to TAIL_TO,
    on one side of the settled value (a step that overshoots settles from
    the far side). The start is where the tail's exponential reaches the
    whole step.
    """
    if not step:
        raise ParameterError("a settling step of zero")
    fractions = [-error / step for error in errors]
    upper = max((index for index, fraction in enumerate(fractions) if abs(fraction) > TAIL_FROM), default=None)
    if upper is None:
        raise ParameterError("no sample before the tail of a step")
    tail = []
    for time, fraction in zip(times[upper + 1:], fractions[upper + 1:]):
        if abs(fraction) < TAIL_TO or (tail and (fraction > 0) != side):
            break
        side = fraction > 0
        tail.append((time, math.log(abs(fraction))))
    if len(tail) < 3:
        raise ParameterError(f"{len(tail)} samples in the tail of a step, too few to fit")

    count = len(tail)
    mean_time = sum(time for time, _ in tail) / count
    mean_log = sum(log for _, log in tail) / count
    spread = sum((time - mean_time) ** 2 for time, _ in tail)
    gradient = sum((time - mean_time) * (log - mean_log) for time, log in tail) / spread
    if not gradient < 0:
        raise ParameterError("a step's tail does not decay")
    tau = -1 / gradient
    return tau, mean_time + mean_log * tau


def kick_charge(before, after, decisions, capacitance):
    """Charge left on a node a decision, from its drift over several."""
    if decisions < 1:
        raise ParameterError("a kick needs at least one decision")
    return (after - before) / decisions * capacitance


# ------------------------------------------------------------------------------
# Parameters from each deck
# ------------------------------------------------------------------------------

def sampler_parameters(values):
    return {
        "sampler_vin_v": list(SAMPLER_LEVELS),
        "sampler_hold_v": series(values, "held", len(SAMPLER_LEVELS)),
        "hold_cap_ff": scalar(values, "hold_cap_ff"),
    }


def ramp_parameters(values):
    start = scalar(values, "level_0")
    levels = [start]
    for step in series(values, "stair_step", UNITS, first=1):
        levels.append(levels[-1] + step)
    weights, parasitic, slope = ramp_charge(
        levels,
        scalar(values, "reset_level"),
        start,
        scalar(values, "top_charged"),
        scalar(values, "charge"),
        scalar(values, "reference"),
    )

    # A step of the wrong size means that the deck ran another sequence.
    unit_step = scalar(values, "fine_step")
    for name, units in RAMP_STEPS.items():
        if abs(scalar(values, f"{name}_step") / unit_step / units - 1) > STEP_TOLERANCE:
            raise ParameterError(f"the {name} step is not {units} units")

    # each measured step from the macro's clock edge: clock root, the
    # controller's flop and the unit's decode gate, then the array itself
    upstream = scalar(values, "clock_root_delay") + scalar(values, "flop_delay")
    taus, starts = [], []
    for name in RAMP_STEPS:
        times, errors = samples(values, name)
        tau, start = settling(times, errors, scalar(values, f"{name}_step"))
        taus.append(tau)
        starts.append(upstream + scalar(values, f"{name}_decode_delay") + start)

    return {
        "unit_ff": [weight * 1e15 for weight in weights],
        "ramp_par_ff": parasitic * 1e15,
        "ramp_par_slope_ff_v": slope * 1e15,
        "settle_tau_ns": max(taus) * 1e9,
        "step_delay_ns": max(starts) * 1e9,
        "ramp_reset_mv": scalar(values, "reset_level") * 1e3,
    }


def offsets(values):
    """Offsets at the seven common modes, in mV.

    An offset beyond the search's range ends at its edge and is kept there,
    so that a comparator that far off reaches the model, whose rows judge it."""
    found = series(values, "offset_mv", len(COMMON_MODES))
    if any(abs(offset) > OFFSET_RANGE_MV for offset in found):
        raise ParameterError("an offset lies outside the search's range")
    return found


def comparator_parameters(values):
    count = len(DELAY_COMMON_MODES) * len(OVERDRIVES_MV)
    delays = series(values, "delay_rise", count)
    if any(not delay > 0 for delay in delays):
        raise ParameterError("a decision delay that is not positive")
    # A decision that has not resolved by the end of its evaluation is lost
    # at the capture edge (the deck prints 1 s for one that never came)
    delays = [min(delay, LOST) for delay in delays]

    decisions = round(scalar(values, "kick_decisions"))
    kicks = {}
    for node in ("ramp", "hold"):
        kicks[node] = [
            kick_charge(
                scalar(values, f"kick_{node}_{decision}_before"),
                scalar(values, f"kick_{node}_{decision}_after"),
                decisions,
                scalar(values, f"kick_{node}_{decision}_cap"),
            ) * 1e15
            for decision in (0, 1)
        ]
    return {
        "strobe_delay_ns": scalar(values, "strobe_delay") * 1e9,
        "cmp_vcm_v": list(COMMON_MODES),
        "cmp_offset_mv": offsets(values),
        "cmp_overdrive_mv": list(OVERDRIVES_MV),
        "cmp_delay_vcm_v": list(DELAY_COMMON_MODES),
        "cmp_delay_ns": [delay * 1e9 for delay in delays],
        "kick_ramp_fc": kicks["ramp"],
        "kick_hold_fc": kicks["hold"],
    }


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

# key, entries, in the order of the format
KEYS = (
    ("sampler_vin_v", len(SAMPLER_LEVELS)),
    ("sampler_hold_v", len(SAMPLER_LEVELS)),
    ("hold_cap_ff", 1),
    ("unit_ff", UNITS),
    ("ramp_par_ff", 1),
    ("ramp_par_slope_ff_v", 1),
    ("settle_tau_ns", 1),
    ("step_delay_ns", 1),
    ("strobe_delay_ns", 1),
    ("cmp_vcm_v", len(COMMON_MODES)),
    ("cmp_offset_mv", len(COMMON_MODES)),
    ("cmp_overdrive_mv", len(OVERDRIVES_MV)),
    ("cmp_delay_vcm_v", len(DELAY_COMMON_MODES)),
    ("cmp_delay_ns", len(DELAY_COMMON_MODES) * len(OVERDRIVES_MV)),
    ("kick_ramp_fc", 2),
    ("kick_hold_fc", 2),
    ("ramp_reset_mv", 1),
)


def plain(number):
    """A finite number in positional notation, about nine significant digits."""
    if not math.isfinite(number):
        raise ParameterError(f"{number} cannot be written")
    if number == 0:
        return "0"
    places = min(15, max(0, 8 - math.floor(math.log10(abs(number)))))
    text = f"{number:.{places}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def parameter_text(parameters, corner, seed, notes=()):
    lines = ["# kerbstep model parameters", f"# corner {corner} seed {seed or 'none'}"]
    lines += [f"# {note}" for note in notes]
    for key, count in KEYS:
        if key not in parameters:
            raise ParameterError(f"no value for {key}")
        value = parameters[key]
        entries = value if isinstance(value, list) else [value]
        if len(entries) != count:
            raise ParameterError(f"{key} has {len(entries)} entries, not {count}")
        lines += [f"{key} {index} {plain(entry)}" for index, entry in enumerate(entries)]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def kit_cells(library_text, names):
    """The kit's subcircuits of the given names, as one text."""
    found = []
    for name in sorted(names):
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", library_text, re.S | re.M | re.I)
        if not match:
            raise ParameterError(f"the kit has no cell {name}")
        found.append(f"* {name}\n{match[0]}")
    return "\n\n".join(found) + "\n"


def compose(body, includes):
    """A runnable deck: the title line, the included files, then the bench."""
    title, _, rest = body.partition("\n")
    return "\n".join([title] + [f".include {path}" for path in includes] + [rest])


def used_cells(text, root):
    """Kit cell names in a deck and in the project files it includes."""
    names = set(re.findall(r"sky130_fd_sc_hd__\w+", text))
    for path in re.findall(r"^\.include\s+(\S+)", text, re.M | re.I):
        file = Path(path.strip("\"'"))
        if file.is_file() and root in file.resolve().parents:
            names |= set(re.findall(r"sky130_fd_sc_hd__\w+", file.read_text()))
    return names


def run_deck(name, folder, includes, library_text):
    body = (ROOT / "benches" / f"model_{name}.sp").read_text().replace("$ROOT", str(ROOT))
    cells = folder / f"model_{name}_cells.spice"
    cells.write_text(kit_cells(library_text, used_cells(body, ROOT)))
    deck = folder / f"model_{name}.sp"
    deck.write_text(compose(body, list(includes) + [cells.name]))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60 * DECK_MINUTES
        )
    except subprocess.TimeoutExpired:
        raise ParameterError(f"model_{name} ran over {DECK_MINUTES} minutes") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / f"model_{name}.log").write_text(log)
    if result.returncode != 0:
        raise ParameterError(f"ngspice exited with {result.returncode} on model_{name}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return figures(log), cpu


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def summary(parameters):
    """A few parameters as figures of the bench."""
    units = parameters["unit_ff"]
    mean = sum(units) / len(units)
    sigma = math.sqrt(sum((unit - mean) ** 2 for unit in units) / (len(units) - 1))
    return {
        "hold_cap_ff": parameters["hold_cap_ff"],
        "unit_mean_ff": mean,
        "unit_sigma_pct": sigma / mean * 100,
        "unit_spread_pct": (max(units) - min(units)) / mean * 100,
        "ramp_par_ff": parameters["ramp_par_ff"],
        "ramp_par_slope_ff_v": parameters["ramp_par_slope_ff_v"],
        "ramp_reset_mv": parameters["ramp_reset_mv"],
        "settle_tau_ns": parameters["settle_tau_ns"],
        "step_delay_ns": parameters["step_delay_ns"],
        "strobe_delay_ns": parameters["strobe_delay_ns"],
        "cmp_offset_mv_max": max(parameters["cmp_offset_mv"], key=abs),
        "cmp_delay_ns_max": max(parameters["cmp_delay_ns"]),
        "kick_ramp_fc_0": parameters["kick_ramp_fc"][0],
        "kick_ramp_fc_1": parameters["kick_ramp_fc"][1],
        "kick_hold_fc_0": parameters["kick_hold_fc"][0],
        "kick_hold_fc_1": parameters["kick_hold_fc"][1],
    }


def main(arguments):
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        seed = os.environ.get("SIGNOFF_SEED", "")
        library_text = (Path(os.environ["PDK_ROOT"]) / KIT_CELLS).read_text()
        output = Path(arguments[0]) if arguments else folder / "model_params.txt"

        includes = [header, netlist]
        values, costs = {}, {}
        for name in DECKS:
            values[name], costs[name] = run_deck(name, folder, includes, library_text)

        parameters = sampler_parameters(values["sampler"])
        parameters.update(ramp_parameters(values["ramp"]))
        parameters.update(comparator_parameters(values["comparator"]))
        output.write_text(parameter_text(parameters, corner, seed))
    except (KeyError, OSError, ParameterError) as error:
        print(f"model_params: Error: {error}")
        return 1

    for name, number in summary(parameters).items():
        print(f"{name} = {number:.6g}")
    for name, seconds in costs.items():
        print(f"cpu_{name}_s = {seconds:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
