"""Sweep report tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import sweep  # noqa: E402

OUTPUT = """\
startup ss_cold_rclow: itail_ma=3.1, fzero=2.1e+09, loop_gain=5.97
row start_gain, met on the schematic: 5.97 (at least 2) at ss_cold_rclow
row other_row, missed on the schematic: 1.5 (at least 2) at ss_cold_rclow
Not a sign-off.
"""

MISMATCH = """\
wake ss_cold: wake_ns=7.6
wake ss_cold mismatch: wake_ns=7.1..8.2(sigma 0.31), itfinal=0.003..0.0032(sigma 1e-05)
"""


def test_figures_and_rows_are_read():
    figures, rows = sweep.parse_output(OUTPUT, "startup", "ss_cold_rclow", 0)
    assert figures["loop_gain"] == "5.97"
    assert figures["itail_ma"] == "3.1"
    assert rows == [("start_gain", "met on the schematic: 5.97 (at least 2) at ss_cold_rclow"),
                    ("other_row", "missed on the schematic: 1.5 (at least 2) at ss_cold_rclow")]


def test_mismatch_line_is_the_one_read():
    figures, _ = sweep.parse_output(MISMATCH, "wake", "ss_cold", 10)
    assert figures["wake_ns"] == "7.1..8.2 (sigma 0.31)"
    figures, _ = sweep.parse_output(MISMATCH, "wake", "ss_cold", 0)
    assert figures["wake_ns"] == "7.6"


def test_missing_or_garbled_output_fails():
    with pytest.raises(sweep.SweepError):
        sweep.parse_output(OUTPUT, "startup", "tt", 0)
    with pytest.raises(sweep.SweepError):
        sweep.parse_output("", "wake", "ss_cold", 10)
    with pytest.raises(sweep.SweepError):
        sweep.parse_output("startup tt: loop_gain=4\nrow start_gain met\n", "startup", "tt", 0)


def test_table_columns_line_up():
    lines = sweep.table([["Bench", "Corner"], ["startup", "tt"], ["wake", "ss_cold_rclow"]])
    assert lines[0] == lines[2] == lines[-1] == "=======  ============="
    assert lines[3] == "startup  tt"
