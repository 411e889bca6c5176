# ------------------------------------------------------------------------------
# test_datasheet_results.py  characteristics table from a run's values
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_results as results  # noqa: E402

LIMITS = """
[[spec]]
name = "offset"
about = "Offset (transistors)"
figure = "b.offset_mv"
unit = "mV"
min = -15
max = 15

[[spec]]
name = "slack"
about = "Slack"
figure = "f.slack_ns"
unit = "ns"
min = 0

[[spec]]
name = "dnl"
about = "DNL (model)"
figure = "l.dnl_lsb"
unit = "LSB"
max = 0.5
"""

VALUES = """row,where,value,unit,netlist
offset,tt vcm=0.05,3.1,mV,schematic
offset,tt vcm=0.6,-12.4,mV,schematic
slack,tt,0.3,ns,schematic
dnl,ss sample 1,0.06,LSB,schematic
dnl,ss sample 2,0.31,LSB,schematic
dnl,ff sample 1,0.07,LSB,schematic
"""


def write(tmp_path, values=VALUES):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "values.csv").write_text(values)
    return results.rows([tmp_path / "limits.toml"]), results.values([tmp_path / "values.csv"])


def test_worst_is_nearest_the_limit_in_both_orders():
    upper = {"max": 0.5}
    assert results.worst(upper, [0.06, 0.31]) == 0.31
    assert results.worst(upper, [0.31, 0.06]) == 0.31
    lower = {"min": 0}
    assert results.worst(lower, [0.3, -0.1]) == -0.1
    assert results.worst(lower, [-0.1, 0.3]) == -0.1
    both = {"min": -15, "max": 15}
    assert results.worst(both, [3.1, -12.4]) == -12.4
    assert results.worst(both, [-12.4, 3.1]) == -12.4


def test_table_gives_each_corner(tmp_path):
    text = results.table(*write(tmp_path), "E")
    assert "     - -12.4\n     - \n     - " in text
    assert "   * - DNL\n     - at most 0.5 LSB\n     - \n     - 0.31\n     - 0.07" in text
    assert text.count("     - E") == 3


def test_row_without_values_is_not_measured(tmp_path):
    spec, figures = write(tmp_path, "row,where,value,unit,netlist\n")
    assert results.table(spec, figures, "E").count("not measured") == 3


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(results.ResultError):
        write(tmp_path, VALUES + "dnl,tt,many,LSB,schematic\n")
    with pytest.raises(results.ResultError):
        write(tmp_path, "a,b\n1,2\n")
    with pytest.raises(OSError):
        results.values([tmp_path / "absent.csv"])
