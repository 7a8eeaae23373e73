# ==============================================================================
# test_spread_check.py    Spread benches against full benches, synthetic runs
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from orodic import spread_check

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def blocks(name):
    return {block.name: block for block in spread_check.compare(CASES / name / "spreads")}


def test_accepted():
    found = blocks("spread_run")
    assert all(block.accepted for block in found.values())
    comparator = found["comparator"]
    assert len(comparator.readings) == 12
    assert comparator.readings[0].where == "tt seed 1"
    assert comparator.readings[-1].where == "ff_hot nominal"
    assert comparator.readings[0].difference_uv == pytest.approx(1.0, abs=1e-6)
    assert comparator.full_minutes == pytest.approx(80.0 / 60)
    assert comparator.cost == pytest.approx(0.25)
    assert found["detector"].full_sigma == pytest.approx(4 * comparator.full_sigma)


def test_offset_past_the_resolution():
    found = blocks("spread_far")
    assert not any(block.accepted for block in found.values())
    assert not any(reading.accepted for reading in found["comparator"].readings)


def test_one_seed_past_the_resolution():
    found = blocks("spread_run_one")
    assert found["detector"].accepted
    assert not found["comparator"].accepted
    misses = [reading.where for reading in found["comparator"].readings if not reading.accepted]
    assert misses == ["tt seed 4"]


def test_spread_off_by_five_percent():
    found = blocks("spread_sigma")
    for block in found.values():
        assert all(reading.accepted for reading in block.seeds)
        assert block.sigma_difference_pct == pytest.approx(5.0, abs=1e-3)
        assert not block.accepted


def test_cheap_bench_too_slow():
    found = blocks("spread_slow")
    assert found["comparator"].cost == pytest.approx(0.375)
    assert not any(block.accepted for block in found.values())


@pytest.mark.parametrize("name", ["spread_missing", "spread_absent"])
def test_broken_run_is_refused(name):
    with pytest.raises(spread_check.SpreadError):
        spread_check.compare(CASES / name / "spreads")


def run_command(name, output):
    return subprocess.run([sys.executable, "-m", "orodic.spread_check", str(CASES / name / "spreads"), str(output)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_writes_the_record(tmp_path):
    run = run_command("spread_run", tmp_path / "spreads.md")
    assert run.returncode == 0, run.stderr
    text = (tmp_path / "spreads.md").read_text()
    assert "| tt seed 1 | +0.032200 | +0.033200 | +1.00 | yes |" in text
    assert "The cheap benches are accepted." in text


def test_command_fails_on_a_miss_and_keeps_the_record(tmp_path):
    run = run_command("spread_run_one", tmp_path / "spreads.md")
    assert run.returncode == 1
    assert "not accepted" in (tmp_path / "spreads.md").read_text()


def test_command_fails_without_a_log(tmp_path):
    run = run_command("spread_missing", tmp_path / "spreads.md")
    assert run.returncode == 1
    assert "spread_check:" in run.stderr
    assert not (tmp_path / "spreads.md").exists()
