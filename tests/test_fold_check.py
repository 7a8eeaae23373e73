# ==============================================================================
# test_fold_check.py    Folded netlist against Magic's, from synthetic tables
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from orodic import fold_check
from orodic.accuracy import AccuracyError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def verdicts(name):
    loops, chains = fold_check.compare(CASES / "fold_magic.csv", CASES / name)
    return {item.where: item.accepted for item in loops + chains}


def test_accepted_everywhere():
    loops, chains = fold_check.compare(CASES / "fold_magic.csv", CASES / "fold_accepted.csv")
    assert [loop.where for loop in loops] == ["ff_hot", "ss_cold", "tt"]
    assert len(chains) == 4
    assert all(item.accepted for item in loops + chains)
    cold = [loop for loop in loops if loop.where == "ss_cold"][0]
    assert cold.phase_difference == pytest.approx(-0.164, abs=1e-9)
    assert cold.gbw_difference_pct == pytest.approx(100 * (8.2176 / 8.1611 - 1), abs=1e-9)
    typical = [point for point in chains if point.where == "tt x=0.5"][0]
    assert typical.ratio_difference == pytest.approx(-0.040, abs=1e-9)


@pytest.mark.parametrize("name, where", [
    ("fold_phase.csv", "ff_hot"),
    ("fold_gbw.csv", "tt"),
    ("fold_ratio.csv", "ss_cold x=-0.5"),
    ("fold_code.csv", "ff_hot x=0.5"),
])
def test_one_point_off(name, where):
    found = verdicts(name)
    assert found.pop(where) is False
    assert all(found.values())


def test_same_run_twice_is_accepted():
    found = verdicts("fold_magic.csv")
    assert all(found.values())


@pytest.mark.parametrize("name", ["fold_missing.csv", "fold_garbled.csv", "absent.csv"])
def test_broken_table_is_refused(name):
    with pytest.raises(AccuracyError):
        fold_check.compare(CASES / "fold_magic.csv", CASES / name)
    with pytest.raises(AccuracyError):
        fold_check.compare(CASES / name, CASES / "fold_magic.csv")


def run_command(folded, netlist, output):
    return subprocess.run([sys.executable, "-m", "orodic.fold_check", str(CASES / "fold_magic.csv"),
                           str(CASES / folded), str(netlist), str(output)],
                          cwd=ROOT, capture_output=True, text=True)


def folded_netlist(tmp_path):
    path = tmp_path / "pair.spice"
    run = subprocess.run([sys.executable, "-m", "orodic.fold", str(CASES / "fold_fingers.spice"), str(path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return path


def test_command_writes_the_record(tmp_path):
    run = run_command("fold_accepted.csv", folded_netlist(tmp_path), tmp_path / "fold.md")
    assert run.returncode == 0, run.stderr
    text = (tmp_path / "fold.md").read_text()
    assert "10 extracted MOSFETs into 5" in text
    assert "accepted everywhere" in text and "not accepted" not in text


def test_command_fails_on_a_miss_and_keeps_the_record(tmp_path):
    run = run_command("fold_phase.csv", folded_netlist(tmp_path), tmp_path / "fold.md")
    assert run.returncode == 1
    assert "not accepted everywhere" in (tmp_path / "fold.md").read_text()


def test_command_fails_without_the_counts(tmp_path):
    run = run_command("fold_accepted.csv", CASES / "fold_fingers.spice", tmp_path / "fold.md")
    assert run.returncode == 1
    assert not (tmp_path / "fold.md").exists()
