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


def settling_verdicts(name):
    return {item.where: item.accepted for item in accuracy.settlings(accuracy.read_values(CASES / name))}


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


def test_settling_accepted_everywhere():
    found = {item.where: item for item in accuracy.settlings(accuracy.read_values(CASES / "accuracy_accepted.csv"))}
    assert all(item.accepted for item in found.values())
    assert found["ss_cold x=0.5"].hold_difference == pytest.approx(0.004, abs=1e-9)
    assert found["ss_cold x=-0.5"].release_difference == pytest.approx(0.005, abs=1e-9)


# The hold's change at ss_cold is 0.012 LSB off, the release's at tt 0.012 LSB
# off while the larger hold change keeps both decks' settling figure alike.
@pytest.mark.parametrize("name, where", [
    ("accuracy_settle_hold.csv", "ss_cold x=0.5"),
    ("accuracy_settle_release.csv", "tt x=0.5"),
])
def test_one_settling_off(name, where):
    found = settling_verdicts(name)
    assert found.pop(where) is False
    assert all(found.values())
    assert all(verdicts(name).values())


def test_valid_difference_in_ns():
    found = accuracy.points(accuracy.read_values(CASES / "accuracy_valid.csv"))
    late = [point for point in found if point.where == "ss_cold x=0.5"][0]
    assert late.valid_difference_ns == pytest.approx(-625.0, abs=1e-6)


@pytest.mark.parametrize("name", ["accuracy_missing.csv", "accuracy_no_settling.csv", "accuracy_garbled.csv",
                                  "absent.csv"])
def test_broken_table_is_refused(name):
    with pytest.raises(accuracy.AccuracyError):
        accuracy.points(accuracy.read_values(CASES / name))
    with pytest.raises(accuracy.AccuracyError):
        accuracy.settlings(accuracy.read_values(CASES / name))


def run_command(name, output):
    return subprocess.run([sys.executable, "-m", "orodic.accuracy", str(CASES / name), str(output)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_writes_the_record(tmp_path):
    run = run_command("accuracy_accepted.csv", tmp_path / "accuracy.md")
    assert run.returncode == 0
    assert "is accepted at every point" in (tmp_path / "accuracy.md").read_text()


@pytest.mark.parametrize("name", ["accuracy_ratio_above.csv", "accuracy_settle_release.csv"])
def test_command_fails_on_a_miss_and_still_writes(tmp_path, name):
    run = run_command(name, tmp_path / "accuracy.md")
    assert run.returncode == 1
    assert "is not accepted at every point" in (tmp_path / "accuracy.md").read_text()


def test_record_gives_the_settling():
    found = accuracy.read_values(CASES / "accuracy_accepted.csv")
    text = accuracy.document(accuracy.points(found), accuracy.settlings(found), "SIGNOFF PASS", "a test")
    assert "| ss_cold x=0.5 | 0.2720 / 0.2680 | +0.2720 / +0.2680 | +0.0040 | +0.2310 / +0.2360 | -0.0050 | yes |" in text


def test_command_fails_on_a_broken_table(tmp_path):
    run = run_command("accuracy_garbled.csv", tmp_path / "accuracy.md")
    assert run.returncode == 1
    assert "accuracy:" in run.stderr
    assert not (tmp_path / "accuracy.md").exists()
