# ==============================================================================
# test_accuracy.py    Chain deck against its reference, from synthetic tables
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from orodic import accuracy

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def verdicts(name):
    return {point.where: point.accepted for point in accuracy.points(accuracy.read_values(CASES / name))}


def test_accepted_everywhere():
    found = accuracy.points(accuracy.read_values(CASES / "accuracy_accepted.csv"))
    assert [point.where for point in found] == ["ff_hot x=0.5", "ss_cold x=-0.5", "ss_cold x=0.5", "tt x=0.5"]
    assert all(point.accepted for point in found)
    differences = {point.where: point.ratio_difference for point in found}
    assert differences["tt x=0.5"] == pytest.approx(0.030, abs=1e-9)
    assert differences["ss_cold x=0.5"] == pytest.approx(-0.041, abs=1e-9)


@pytest.mark.parametrize("name, where", [
    ("accuracy_ratio_above.csv", "tt x=0.5"),
    ("accuracy_ratio_below.csv", "ss_cold x=-0.5"),
    ("accuracy_code.csv", "ff_hot x=0.5"),
    ("accuracy_valid.csv", "ss_cold x=0.5"),
])
def test_one_point_off(name, where):
    found = verdicts(name)
    assert found.pop(where) is False
    assert all(found.values())


def test_valid_difference_in_ns():
    found = accuracy.points(accuracy.read_values(CASES / "accuracy_valid.csv"))
    late = [point for point in found if point.where == "ss_cold x=0.5"][0]
    assert late.valid_difference_ns == pytest.approx(-625.0, abs=1e-6)


@pytest.mark.parametrize("name", ["accuracy_missing.csv", "accuracy_garbled.csv", "absent.csv"])
def test_broken_table_is_refused(name):
    with pytest.raises(accuracy.AccuracyError):
        accuracy.points(accuracy.read_values(CASES / name))


def run_command(name, output):
    return subprocess.run([sys.executable, "-m", "orodic.accuracy", str(CASES / name), str(output)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_writes_the_record(tmp_path):
    run = run_command("accuracy_accepted.csv", tmp_path / "accuracy.md")
    assert run.returncode == 0
    assert "is accepted at every point" in (tmp_path / "accuracy.md").read_text()


def test_command_fails_on_a_miss_and_still_writes(tmp_path):
    run = run_command("accuracy_ratio_above.csv", tmp_path / "accuracy.md")
    assert run.returncode == 1
    assert "is not accepted at every point" in (tmp_path / "accuracy.md").read_text()


def test_command_fails_on_a_broken_table(tmp_path):
    run = run_command("accuracy_garbled.csv", tmp_path / "accuracy.md")
    assert run.returncode == 1
    assert "accuracy:" in run.stderr
    assert not (tmp_path / "accuracy.md").exists()
