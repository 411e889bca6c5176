# ------------------------------------------------------------------------------
# test_conversion_figures.py  endpoint line and error figures
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import conversion_figures as figures  # noqa: E402

LSB = 4.4e-3
OFFSET = 2.0e-3


def ideal_code(level, lsb=LSB, offset=OFFSET):
    """A converter whose transition into code k lies at offset + (k - 1) lsb."""
    return min(255, max(0, math.floor((level - offset) / lsb) + 1))


def bisect_trials(code, low, high, converter=ideal_code, halvings=7):
    trials = []
    for _ in range(halvings):
        middle = (low + high) / 2
        result = converter(middle)
        trials.append((middle, result))
        if result >= code:
            high = middle
        else:
            low = middle
    return trials


def log_for(converter=ideal_code, fixed=(3.5, 143.75, 250.5), wake=(127.5, 143.75),
            estimates=(OFFSET, OFFSET + 254 * LSB), held=((255, 255), (255, 255), (127, 127), (127, 127))):
    lines = []
    for code, low, high in ((1, -4 * LSB, 6 * LSB), (255, 249 * LSB, 261 * LSB)):
        lines += [f"trial {code} {level:.9e} {result}" for level, result in bisect_trials(code, low, high, converter)]
    lines += [f"estimate 1 {estimates[0]:.9e}", f"estimate 255 {estimates[1]:.9e}"]
    lines += [f"held {expected} {read}" for expected, read in held]

    def level(position):
        return OFFSET + (position - 1) * LSB

    lines.append(f"conversion wake_mid {level(wake[0]):.9e} {converter(level(wake[0]))}")
    lines.append(f"conversion wake_row {level(wake[1]):.9e} {converter(level(wake[1]))}")
    lines += [f"conversion fixed {level(p):.9e} {converter(level(p))}" for p in fixed]
    return "\n".join(lines) + "\n"


def decisions_for(changes_ns, vdd=1.8, period_ns=20.0, span_ns=100.0):
    """Two vectors: a comparator stepping at the given times, and a clock rising at (k + 1/2) T."""
    rows, level = [], 0.0
    steps = int(span_ns / 0.1)
    for index in range(steps + 1):
        time = index * 0.1
        phase = (time - period_ns / 2) % period_ns
        clock = vdd if 0 <= phase < period_ns / 2 else 0.0
        level = vdd * (sum(1 for change in changes_ns if change <= time) % 2)
        rows.append(f"{time * 1e-9:.6e} {level:.4f} {time * 1e-9:.6e} {clock:.4f}")
    return "\n".join(rows) + "\n"


# ------------------------------------------------------------------------------
# Error of one conversion
# ------------------------------------------------------------------------------

def test_error_inside_bin_is_zero():
    assert figures.error_lsb(143, 143.75) == 0
    assert figures.error_lsb(143, 143.0) == 0


def test_error_below_and_above_bin():
    assert figures.error_lsb(143, 144.5) == pytest.approx(0.5)
    assert figures.error_lsb(143, 145.0) == pytest.approx(1.0)
    assert figures.error_lsb(145, 143.5) == pytest.approx(1.5)


# ------------------------------------------------------------------------------
# Transitions and the endpoint line
# ------------------------------------------------------------------------------

def test_transition_known_bracket():
    middle, width = figures.transition([(1.0e-3, 0), (2.0e-3, 1), (1.5e-3, 0)], 1)
    assert middle == pytest.approx(1.75e-3)
    assert width == pytest.approx(0.5e-3)


def test_transition_needs_both_sides():
    with pytest.raises(figures.FigureError):
        figures.transition([(1.0e-3, 0), (2.0e-3, 0)], 1)
    with pytest.raises(figures.FigureError):
        figures.transition([(1.0e-3, 3), (2.0e-3, 4)], 1)


def test_transition_refuses_non_monotonic_trials():
    with pytest.raises(figures.FigureError):
        figures.transition([(2.0e-3, 0), (1.0e-3, 1)], 1)


def test_endpoint_line_recovers_gain_and_offset():
    line = figures.EndpointLine(bisect_trials(1, -4 * LSB, 6 * LSB), bisect_trials(255, 249 * LSB, 261 * LSB))
    assert line.lsb == pytest.approx(LSB, rel=1e-3)
    assert line.t1 == pytest.approx(OFFSET, abs=LSB / 8)
    assert line.position(OFFSET + 99 * LSB) == pytest.approx(100, abs=0.15)


def test_endpoint_line_refuses_a_wide_bracket():
    wide = bisect_trials(1, -4 * LSB, 6 * LSB, halvings=3)
    with pytest.raises(figures.FigureError):
        figures.EndpointLine(wide, bisect_trials(255, 249 * LSB, 261 * LSB))


def test_endpoint_line_refuses_a_reversed_ramp():
    with pytest.raises(figures.FigureError):
        figures.EndpointLine([(0.5, 0), (0.6, 1)], [(0.1, 254), (0.2, 255)])


# ------------------------------------------------------------------------------
# Whole figures
# ------------------------------------------------------------------------------

def test_ideal_converter_scores_zero():
    values = figures.figures(log_for(), decisions_for([22.0]), 1.8)
    assert values["error_lsb"] == pytest.approx(0, abs=0.2)
    assert values["wake_mid_error_lsb"] == pytest.approx(0, abs=0.2)
    assert values["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-3)


def test_code_one_high_counts_its_distance():
    def high_at_row(level):
        code = ideal_code(level)
        return code + 1 if code == 143 else code

    values = figures.figures(log_for(high_at_row), decisions_for([22.0]), 1.8)
    # p = 143.75 gives 144 where 143 is right: 0.25 LSB outside the bin
    assert values["error_lsb"] == pytest.approx(0.25, abs=0.05)
    assert values["wake_row_error_lsb"] == pytest.approx(0.25, abs=0.05)
    assert values["wake_mid_error_lsb"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("fixed", [(3.5, 250.5), (250.5, 3.5)])
def test_worst_fixed_error_in_either_order(fixed):
    def skewed(level):
        code = ideal_code(level)
        if code == 3:
            return 4          # 0.5 LSB outside
        if code == 250:
            return 252        # 1.5 LSB outside
        return code

    values = figures.figures(log_for(skewed, fixed=fixed), decisions_for([22.0]), 1.8)
    assert values["error_lsb"] == pytest.approx(1.5, abs=0.05)


def test_wake_up_frames_count_as_fixed_inputs():
    def late_at_mid(level):
        code = ideal_code(level)
        return code + 1 if code == 127 else code

    # p = 127.5 gives 128: 0.5 LSB outside the bin, seen by both figures
    values = figures.figures(log_for(late_at_mid, fixed=(3.5, 250.5)), decisions_for([22.0]), 1.8)
    assert values["wake_mid_error_lsb"] == pytest.approx(0.5, abs=0.05)
    assert values["error_lsb"] == pytest.approx(0.5, abs=0.05)


@pytest.mark.parametrize("changes", [[22.0, 47.0], [27.0, 42.0]])
def test_compare_margin_takes_the_smallest(changes):
    # rising edges at 10, 30, 50 ns: margins 8 and 3 ns, or 3 and 8 ns
    values = figures.figures(log_for(), decisions_for(changes), 1.8)
    assert values["compare_margin_ns"] == pytest.approx(3.0, abs=0.15)


def test_compare_margin_needs_a_change():
    with pytest.raises(figures.FigureError):
        figures.figures(log_for(), decisions_for([]), 1.8)


# ------------------------------------------------------------------------------
# Endpoint estimates and the held code
# ------------------------------------------------------------------------------

def test_estimate_errors_in_lsb_with_their_sign():
    estimates = (OFFSET + 0.25 * LSB, OFFSET + 253.5 * LSB)
    values = figures.figures(log_for(estimates=estimates), decisions_for([22.0]), 1.8)
    assert values["estimate_1_error_lsb"] == pytest.approx(0.25, abs=0.07)
    assert values["estimate_255_error_lsb"] == pytest.approx(-0.5, abs=0.07)


@pytest.mark.parametrize("held", [((255, 255), (255, 254), (127, 127), (127, 127)),
                                  ((255, 0), (255, 255), (127, 127), (127, 127))])
def test_a_code_lost_in_power_down_is_counted(held):
    values = figures.figures(log_for(held=held), decisions_for([22.0]), 1.8)
    assert values["pd_code_changes"] == 1


def test_held_code_kept_counts_nothing():
    assert figures.figures(log_for(), decisions_for([22.0]), 1.8)["pd_code_changes"] == 0


def test_missing_held_reads_fail():
    with pytest.raises(figures.FigureError):
        figures.figures(log_for(held=((255, 255), (127, 127))), decisions_for([22.0]), 1.8)


def test_missing_or_repeated_estimate_fails():
    text = "\n".join(line for line in log_for().splitlines() if not line.startswith("estimate 255"))
    with pytest.raises(figures.FigureError):
        figures.figures(text, decisions_for([22.0]), 1.8)
    with pytest.raises(figures.FigureError):
        figures.parse_log("estimate 1 1e-3\nestimate 1 2e-3\n")


def test_garbled_held_line_fails():
    with pytest.raises(figures.FigureError):
        figures.parse_log("held 255 x\n")


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_garbled_trial_fails():
    with pytest.raises(figures.FigureError):
        figures.parse_log("trial 1 abc 0\n")


def test_missing_wake_conversion_fails():
    text = "\n".join(line for line in log_for().splitlines() if "wake_row" not in line)
    with pytest.raises(figures.FigureError):
        figures.figures(text, decisions_for([22.0]), 1.8)


def test_garbled_decisions_fail():
    with pytest.raises(figures.FigureError):
        figures.figures(log_for(), "0 1 2\nnot numbers\n", 1.8)


def test_main_fails_without_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert figures.main() == 1
    assert "Error" in capsys.readouterr().out


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log_for())
    (tmp_path / "decisions.txt").write_text(decisions_for([22.0]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert figures.main() == 0
    out = capsys.readouterr().out
    assert "error_lsb = " in out and "compare_margin_ns = " in out
