# ------------------------------------------------------------------------------
# test_model_params.py  figures and parameter file of the model's block runs
# ------------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_params as params  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

UNITS = 256
REFERENCE = 1.2
CHARGE = 250e-15


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------

def log():
    return (CASES / "model_params_log.txt").read_text()


def test_log_figures_in_every_form():
    values = params.figures(log())
    assert values["stair_step_1"] == pytest.approx(0.00446364)
    assert values["charge"] == pytest.approx(2.5e-13)
    assert values["held_2"] == pytest.approx(0.599504700)
    assert values["offset_mv_3"] == pytest.approx(-0.0976562)


def test_last_of_a_name_wins():
    values = params.figures(log())
    assert values["level"] == pytest.approx(9.992037e-02)
    assert values["clock_root_delay"] == pytest.approx(1.555568e-10)


def test_lines_that_are_not_figures_are_left_alone():
    values = params.figures(log())
    assert "Total" not in values and "TEMP" not in values


@pytest.mark.parametrize("word", ["0.1.2", "nan", "inf", "-1.#IND", ""])
def test_garbled_figure_fails(word):
    with pytest.raises(params.ParameterError):
        params.figures(log() + f"offset_mv_4 = {word}\n")


def test_ngspice_error_fails():
    with pytest.raises(params.ParameterError):
        params.figures(log() + "Error: measure  level  find(FIND) : bad syntax\n")
    with pytest.raises(params.ParameterError):
        params.figures(log() + "Error: measure  delay  trig(TARG) : bad syntax\n")


def test_delay_that_never_came_passes():
    values = params.figures(log() + "Error: measure  delay  trig(TARG) : out of interval\ndelay_rise_0 = 1\n")
    assert values["delay_rise_0"] == 1


def test_missing_entry_of_a_series_fails():
    values = {"offset_mv_0": 1.0, "offset_mv_1": 2.0, "offset_mv_3": 4.0}
    with pytest.raises(params.ParameterError):
        params.series(values, "offset_mv", 4)
    assert params.series(values, "offset_mv", 2) == [1.0, 2.0]


def test_samples_stop_at_the_first_gap_and_need_their_pairs():
    values = {"fine_time_0": 0.0, "fine_error_0": -1.0, "fine_time_1": 1.0, "fine_error_1": -0.5, "fine_time_3": 3.0}
    assert params.samples(values, "fine") == ([0.0, 1.0], [-1.0, -0.5])
    with pytest.raises(params.ParameterError):
        params.samples({"fine_time_0": 0.0}, "fine")


# ------------------------------------------------------------------------------
# Ramp weights and parasitic from a staircase
# ------------------------------------------------------------------------------

def staircase(weights, parasitic, slope, reset_level=-1e-3):
    """Settled levels of a ramp that obeys the model's charge balance exactly."""
    total = sum(weights) + parasitic

    def stored(level):
        return total * level + 0.5 * slope * level * level

    def level_of(charge):
        if slope == 0:
            return charge / total
        return (-total + math.sqrt(total * total + 2 * slope * charge)) / slope

    start = stored(reset_level)
    bottom = level_of(start + CHARGE)
    levels, raised = [], 0.0
    for index in range(UNITS + 1):
        levels.append(level_of(start + CHARGE + REFERENCE * raised))
        if index < UNITS:
            raised += weights[index]
    top = level_of(start + CHARGE + REFERENCE * raised - CHARGE)
    assert levels[0] == bottom
    return levels, reset_level, bottom, top


def unit_weights():
    """10 fF units with a few percent of known pattern, and one heavy unit."""
    weights = [10e-15 * (1 + 0.01 * math.sin(index / 7)) for index in range(UNITS)]
    weights[200] *= 1.05
    return weights


@pytest.mark.parametrize("slope", [6e-15, -4e-15, 0.0])
def test_staircase_gives_weights_parasitic_and_slope(slope):
    weights = unit_weights()
    levels, reset, bottom, top = staircase(weights, 120e-15, slope)
    found, parasitic, found_slope = params.ramp_charge(levels, reset, bottom, top, CHARGE, REFERENCE)
    assert found == pytest.approx(weights, rel=1e-7)
    assert parasitic == pytest.approx(120e-15, abs=1e-19)
    assert found_slope == pytest.approx(slope, abs=1e-19)


def test_doubled_parasitic_reads_double():
    weights = unit_weights()
    single = params.ramp_charge(*staircase(weights, 120e-15, 6e-15), CHARGE, REFERENCE)[1]
    double = params.ramp_charge(*staircase(weights, 240e-15, 6e-15), CHARGE, REFERENCE)[1]
    assert double == pytest.approx(2 * single, rel=1e-6)


def test_charge_the_wrong_way_fails():
    levels, reset, bottom, top = staircase(unit_weights(), 120e-15, 6e-15)
    with pytest.raises(params.ParameterError):
        params.ramp_charge(levels, bottom, reset, top, CHARGE, REFERENCE)


def test_unit_that_did_not_rise_fails():
    weights = unit_weights()
    weights[37] = 0.0
    with pytest.raises(params.ParameterError):
        params.ramp_charge(*staircase(weights, 120e-15, 6e-15), CHARGE, REFERENCE)


def test_short_staircase_fails():
    levels, reset, bottom, top = staircase(unit_weights(), 120e-15, 6e-15)
    with pytest.raises(params.ParameterError):
        params.ramp_charge(levels[:-1], reset, bottom, top, CHARGE, REFERENCE)


# ------------------------------------------------------------------------------
# Settling of a step
# ------------------------------------------------------------------------------

def step_samples(step, tau, start, overshoot=0.0):
    """Samples every 0.1 ns from the edge: flat, then an exponential from start."""
    times, errors = [], []
    for index in range(150):
        time = index * 0.1e-9
        fraction = 1.0 if time < start else math.exp(-(time - start) / tau)
        if overshoot:
            fraction -= overshoot * math.exp(-(time - start) / (0.2 * tau)) if time >= start else 0.0
        times.append(time)
        errors.append(-fraction * step)
    return times, errors


@pytest.mark.parametrize("step", [0.0715, -0.139, 0.00448])
def test_exponential_step_gives_its_time_constant_and_start(step):
    tau, start = params.settling(*step_samples(step, 0.5e-9, 0.3e-9), step)
    assert tau == pytest.approx(0.5e-9, rel=1e-6)
    assert start == pytest.approx(0.3e-9, rel=1e-6)


def test_step_that_overshoots_settles_from_the_far_side():
    # 1.8 of the step at the start, fast, leaves a tail from below 0
    tau, start = params.settling(*step_samples(0.1, 0.6e-9, 0.2e-9, overshoot=1.8), 0.1)
    assert tau == pytest.approx(0.6e-9, rel=0.02)


def test_step_with_too_few_tail_samples_fails():
    times, errors = step_samples(0.07, 0.5e-9, 0.3e-9)
    with pytest.raises(params.ParameterError):
        params.settling(times[::12], errors[::12], 0.07)


def test_step_that_does_not_settle_fails():
    times = [index * 0.1e-9 for index in range(50)]
    errors = [-0.07 * (0.9 if index < 5 else 0.2 + 0.001 * index) for index in range(50)]
    with pytest.raises(params.ParameterError):
        params.settling(times, errors, 0.07)


def ramp_values(coarse_units=16):
    """A ramp deck's figures: the staircase, three steps and the delays."""
    levels, reset, bottom, top = staircase(unit_weights(), 120e-15, 6e-15)
    values = {"reset_level": reset, "level_0": levels[0], "top_charged": top, "charge": CHARGE}
    values.update({"reference": REFERENCE, "clock_root_delay": 0.15e-9, "flop_delay": 0.4e-9})
    for index in range(1, UNITS + 1):
        values[f"stair_step_{index}"] = levels[index] - levels[index - 1]
    fine = 4.4e-3
    for name, units, tau in (("coarse", coarse_units, 0.55e-9), ("back", -31, 0.25e-9), ("fine", 1, 0.45e-9)):
        values[f"{name}_step"] = units * fine
        values[f"{name}_decode_delay"] = 0.07e-9 if units > 0 else 0.18e-9
        for index, (time, error) in enumerate(zip(*step_samples(units * fine, tau, 0.25e-9))):
            values[f"{name}_time_{index}"] = time
            values[f"{name}_error_{index}"] = error
    return values


def test_ramp_parameters_in_the_model_units():
    found = params.ramp_parameters(ramp_values())
    assert found["unit_ff"][200] == pytest.approx(10.5 * (1 + 0.01 * math.sin(200 / 7)), rel=1e-6)
    assert found["ramp_par_ff"] == pytest.approx(120, abs=1e-3)
    assert found["ramp_par_slope_ff_v"] == pytest.approx(6, abs=1e-3)
    assert found["ramp_reset_mv"] == pytest.approx(-1)

    # worst time constant, and the latest start: the step-back's slower gate
    assert found["settle_tau_ns"] == pytest.approx(0.55, rel=1e-6)
    assert found["step_delay_ns"] == pytest.approx(0.15 + 0.4 + 0.18 + 0.25, rel=1e-6)


def test_ramp_step_of_the_wrong_size_fails():
    with pytest.raises(params.ParameterError):
        params.ramp_parameters(ramp_values(coarse_units=15))


def test_kick_is_the_drift_a_decision_times_the_node():
    # 8 decisions, 9.6 uV down in all on 2.4 pF: -2.88 aC a decision
    assert params.kick_charge(0.5850044, 0.5849948, 8, 2.4e-12) == pytest.approx(-2.88e-18, rel=1e-3)
    assert params.kick_charge(0.5849948, 0.5850044, 8, 2.4e-12) == pytest.approx(2.88e-18, rel=1e-3)


def timing_values(late=None):
    values = {"strobe_delay": 4e-10, "kick_decisions": 8}
    for index in range(12):
        values[f"delay_rise_{index}"] = 2e-9 + 0.1e-9 * index
        values[f"delay_fall_{index}"] = 2.05e-9 + 0.1e-9 * index
    if late is not None:
        values[f"delay_rise_{late}"] = 21e-9
    for node in ("ramp", "hold"):
        for decision in (0, 1):
            values[f"kick_{node}_{decision}_before"] = 0.6
            values[f"kick_{node}_{decision}_after"] = 0.6 - 8e-6 * (1 + decision)
            values[f"kick_{node}_{decision}_cap"] = 2.5e-12
    return values


def offset_values(offsets):
    values = {"halvings": 8}
    values.update({f"offset_mv_{index}": offset for index, offset in enumerate(offsets)})
    return values


def test_comparator_parameters_in_the_model_units():
    found = params.comparator_parameters(offset_values([1.5, -2.0, 0, 0, 0, 0, 12.0]) | timing_values())
    assert found["cmp_offset_mv"][6] == 12.0
    assert found["cmp_delay_ns"][11] == pytest.approx(3.1)
    assert found["strobe_delay_ns"] == pytest.approx(0.4)
    assert found["kick_ramp_fc"] == pytest.approx([-0.0025, -0.005])


def test_offset_at_the_edge_of_the_search_is_kept():
    assert params.offsets(offset_values([0, 0, 0, -24.9, 0, 0, 0]))[3] == -24.9
    with pytest.raises(params.ParameterError):
        params.offsets(offset_values([0, 0, 0, -25.1, 0, 0, 0]))


def test_decision_later_than_its_evaluation_is_lost():
    found = params.comparator_parameters(offset_values([0] * 7) | timing_values(late=5))
    assert found["cmp_delay_ns"][5] == pytest.approx(20)
    assert found["cmp_delay_ns"][4] == pytest.approx(2.4)
    values = offset_values([0] * 7) | timing_values()
    values["delay_rise_7"] = 1.0
    assert params.comparator_parameters(values)["cmp_delay_ns"][7] == pytest.approx(20)
    values["delay_rise_7"] = -1e-9
    with pytest.raises(params.ParameterError):
        params.comparator_parameters(values)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def full_parameters():
    found = {key: [0.5 + index for index in range(count)] if count > 1 else 2.5 for key, count in params.KEYS}
    found["unit_ff"] = [10.1] * UNITS
    found["ramp_par_slope_ff_v"] = -3.2e-7
    return found


def test_parameter_file_holds_every_key_in_order():
    text = params.parameter_text(full_parameters(), "ss", "3", ["ramp after its reset -1.02 mV"])
    lines = text.splitlines()
    assert lines[1] == "# corner ss seed 3"
    entries = [line.split() for line in lines if not line.startswith("#")]
    assert len(entries) == sum(count for _, count in params.KEYS) == 2 * 5 + 1 + 256 + 5 + 14 + 4 + 3 + 12 + 4 + 1
    keys = []
    for key, index, value in entries:
        if key not in keys:
            keys.append(key)
        assert re.fullmatch(r"-?\d+(\.\d+)?", value), value
        float(value)
    assert keys == [key for key, _ in params.KEYS]
    assert ["unit_ff", "255", "10.1"] in entries
    assert ["ramp_par_slope_ff_v", "0", "-0.00000032"] in entries


def test_parameter_file_without_a_key_fails():
    found = full_parameters()
    del found["kick_hold_fc"]
    with pytest.raises(params.ParameterError):
        params.parameter_text(found, "tt", "")


def test_parameter_file_with_a_short_array_fails():
    found = full_parameters()
    found["unit_ff"] = found["unit_ff"][:-1]
    with pytest.raises(params.ParameterError):
        params.parameter_text(found, "tt", "")


def test_parameter_file_with_a_value_not_finite_fails():
    found = full_parameters()
    found["settle_tau_ns"] = float("nan")
    with pytest.raises(params.ParameterError):
        params.parameter_text(found, "tt", "")


@pytest.mark.parametrize(
    "number, text",
    [(0.05, "0.05"), (2720.0966178, "2720.09662"), (-1.02481e-3, "-0.00102481"), (1e-12, "0.000000000001"), (0.0, "0")],
)
def test_plain_numbers(number, text):
    assert params.plain(number) == text


# ------------------------------------------------------------------------------
# Deck composition
# ------------------------------------------------------------------------------

def kit():
    return (CASES / "model_params_kit.spice").read_text()


def test_kit_cells_are_copied_whole():
    text = params.kit_cells(kit(), {"demo_sc__inv_2"})
    assert text.count("\nX") == 4
    assert "inv_1" not in text and text.rstrip().endswith(".ends")


def test_missing_kit_cell_fails():
    with pytest.raises(params.ParameterError):
        params.kit_cells(kit(), {"demo_sc__inv_4"})


def test_deck_keeps_its_title_line_first():
    deck = params.compose("model_ramp testbench\n\n.param mode = 0\n.end\n", ["header.spice", "cells.spice"])
    assert deck.splitlines()[:3] == ["model_ramp testbench", ".include header.spice", ".include cells.spice"]
