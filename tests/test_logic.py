# ==============================================================================
# test_logic.py    Figures of the logic bench from synthetic logs
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from orodic import logic

ROOT = Path(__file__).resolve().parents[1]

BENCH_LOG = """\
code  256 at x =  0.5000 and comparator offset   0.0 mV, code_real   256.045 (frame 0 count 506)
FAIL frame 0: release 481 minus hold 256 is not 0 mod 16
failures = {failures}
orodic_ctrl_tb.sv:519: $finish called at 6797676250 (1ps)
"""

RESET_LOG = """\
instants = 7
unknown_outputs = {unknown}
orodic_ctrl_reset_tb.sv:121: $finish called at 32520000 (1ps)
"""


def write_logs(folder, failures=(3, 1), unknown=(0, 2)):
    (folder / "bench_rtl.log").write_text(BENCH_LOG.format(failures=failures[0]))
    (folder / "bench_netlist.log").write_text(BENCH_LOG.format(failures=failures[1]))
    (folder / "reset_rtl.log").write_text(RESET_LOG.format(unknown=unknown[0]))
    (folder / "reset_netlist.log").write_text(RESET_LOG.format(unknown=unknown[1]))


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_known_answer(tmp_path):
    write_logs(tmp_path)
    result = logic.figures(tmp_path)
    assert result["failures_rtl"] == 3
    assert result["failures_netlist"] == 1
    assert result["unknown_outputs_rtl"] == 0
    assert result["unknown_outputs_netlist"] == 2
    assert result["failures"] == 4
    assert result["unknown_outputs"] == 2


def test_runs_kept_apart(tmp_path):
    write_logs(tmp_path, failures=(0, 7), unknown=(5, 0))
    result = logic.figures(tmp_path)
    assert (result["failures_rtl"], result["failures_netlist"]) == (0, 7)
    assert (result["unknown_outputs_rtl"], result["unknown_outputs_netlist"]) == (5, 0)


def test_other_lines_ignored():
    text = "instants = 7\nfailures_rtl = 9\nfailures = 0\n"
    assert logic.figure(text, "failures") == 0


# ------------------------------------------------------------------------------
# Missing and garbled
# ------------------------------------------------------------------------------
def test_missing_line(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "bench_netlist.log").write_text("FAIL bench did not finish within 40000 clocks\n")
    with pytest.raises(logic.LogicError, match="bench_netlist"):
        logic.figures(tmp_path)


def test_missing_log(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "reset_rtl.log").unlink()
    with pytest.raises(logic.LogicError, match="reset_rtl"):
        logic.figures(tmp_path)


@pytest.mark.parametrize("line", [
    "failures = three",
    "failures = 2.5",
    "failures = -1",
    "failures =",
    "failures = 4 5",
])
def test_garbled_line(line):
    with pytest.raises(logic.LogicError, match="unreadable"):
        logic.figure(f"code 256\n{line}\n", "failures")


def test_repeated_line():
    with pytest.raises(logic.LogicError, match="2 lines"):
        logic.figure("failures = 0\nfailures = 3\n", "failures")


# ------------------------------------------------------------------------------
# Command without its tools
# ------------------------------------------------------------------------------
def test_missing_tool(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "orodic.logic", "--out", str(tmp_path / "run")],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert "not found" in done.stderr
