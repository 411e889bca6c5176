# ------------------------------------------------------------------------------
# test_flow_figures.py  violations and slacks read from flow reports
# ------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_figures as flow  # noqa: E402

# The router's list after its fifth iteration, the antenna checker on this
# design's global routes with the partial area ratio cut to 30, and the
# corner report of the committed flow.
CASES = Path(__file__).resolve().parent / "cases"
DRC = (CASES / "flow_route_drc.rpt").read_text()
ANTENNAS = (CASES / "flow_antennas.log").read_text()
CHECKS = (CASES / "flow_corner_checks.rpt").read_text()


def swap_corners(text):
    """The same paths with the slow and fast section titles exchanged."""
    swapped = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in flow.CHECKS and words[1] in flow.CORNERS:
            line = f"{words[0]} {'fast' if words[1] == 'slow' else 'slow'}"
        swapped.append(line)
    return "\n".join(swapped) + "\n"


def reports(folder, drc=DRC, antennas=ANTENNAS, checks=CHECKS):
    (folder / flow.DRC_REPORT).write_text(drc)
    (folder / flow.ANTENNA_REPORT).write_text(antennas)
    (folder / flow.CORNER_REPORT).write_text(checks)
    return folder


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

def test_route_drc_counts_each_violation():
    # two shorts and two spacing errors
    assert flow.drc_violations(DRC) == 4


def test_clean_route_has_empty_reports():
    assert flow.drc_violations("") == 0
    assert flow.antenna_violations("") == 0


def test_antennas_count_violating_nets():
    # the checker's own summary of this report: 6 net violations
    assert flow.antenna_violations(ANTENNAS) == 6


def test_violations_add_drc_and_antennas(tmp_path):
    assert flow.figures(reports(tmp_path))["violations"] == 10


@pytest.mark.parametrize("line", ["violation type Short", "\tbbox = (79.28, 22.54) on Layer met1", "done"])
def test_garbled_drc_line_fails(line):
    with pytest.raises(flow.ReportError):
        flow.drc_violations(DRC + line + "\n")


def test_violation_without_box_fails():
    with pytest.raises(flow.ReportError):
        flow.drc_violations("violation type: Short\n\tsrcs: net:a net:b\n")


@pytest.mark.parametrize("line", ["      Partial area ratio:   high", "Found 2 net violations."])
def test_garbled_antenna_line_fails(line):
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(ANTENNAS + line + "\n")


# ------------------------------------------------------------------------------
# Slacks
# ------------------------------------------------------------------------------

def test_worst_path_of_each_corner():
    slacks = flow.corner_slacks(CHECKS)
    assert slacks[("setup", "slow")] == pytest.approx(-1.1857, abs=1e-4)
    assert slacks[("setup", "fast")] == pytest.approx(0.3239, abs=1e-4)
    assert slacks[("hold", "slow")] == pytest.approx(0.5016, abs=1e-4)
    assert slacks[("hold", "fast")] == pytest.approx(0.1421, abs=1e-4)


@pytest.mark.parametrize("text", [CHECKS, swap_corners(CHECKS)], ids=["as_run", "corners_swapped"])
def test_worst_over_corners_in_either_order(tmp_path, text):
    values = flow.figures(reports(tmp_path, checks=text))
    assert values["setup_slack_ns"] == pytest.approx(-1.1857, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.1421, abs=1e-4)


def test_swapped_titles_move_the_worst_path():
    slacks = flow.corner_slacks(swap_corners(CHECKS))
    assert slacks[("setup", "fast")] == pytest.approx(-1.1857, abs=1e-4)
    assert slacks[("hold", "slow")] == pytest.approx(0.1421, abs=1e-4)


def test_missing_corner_fails():
    text = CHECKS[:CHECKS.index("hold fast")]
    with pytest.raises(flow.ReportError, match="hold"):
        flow.corner_slacks(text)


def test_section_without_paths_fails():
    start = CHECKS.index("hold fast")
    text = CHECKS[:start] + "hold fast\n" + "-" * 74 + "\nNo paths found.\n"
    with pytest.raises(flow.ReportError, match="no path"):
        flow.corner_slacks(text)


def test_unreadable_slack_fails():
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(CHECKS.replace("-1.1857   slack (VIOLATED)", "-1.1857   slack (unknown)", 1))


def test_unknown_corner_fails():
    with pytest.raises(flow.ReportError, match="corner"):
        flow.corner_slacks(CHECKS.replace("setup fast", "setup typical", 1))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_prints_the_three_figures(tmp_path, capsys):
    assert flow.main([str(reports(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 10", "setup_slack_ns = -1.1857", "hold_slack_ns = 0.1421"]


@pytest.mark.parametrize("name", [flow.DRC_REPORT, flow.ANTENNA_REPORT, flow.CORNER_REPORT])
def test_missing_report_fails(tmp_path, name):
    (reports(tmp_path) / name).unlink()
    assert flow.main([str(tmp_path)]) == 1


def test_missing_folder_fails(tmp_path):
    shutil.rmtree(reports(tmp_path))
    assert flow.main([str(tmp_path)]) == 1
