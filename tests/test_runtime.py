# ==============================================================================
# test_runtime.py    Run times from synthetic sign-off run folders
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from orodic import runtime

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def rows():
    found = runtime.steps(CASES / "runtime_run" / "orodic")
    return {(group, bench, corner): (minutes, count, longest)
            for (config, group, bench, corner), minutes, count, longest in runtime.summary(found)}


def test_known_minutes():
    found = rows()
    assert found[("spec", "chain", "tt")] == pytest.approx((271.0 / 60, 2, 150.0 / 60))
    assert found[("spec", "chain", "ss_cold")] == pytest.approx((300.0 / 60, 2, 200.0 / 60))
    assert found[("spec", "detector", "tt")] == pytest.approx((0.5, 1, 0.5))
    assert found[("cells", "cv", "")] == pytest.approx((0.1, 1, 0.1))
    assert len(found) == 4


def test_longest_first():
    order = [key for key, *_ in runtime.summary(runtime.steps(CASES / "runtime_run" / "orodic"))]
    assert order[0][2:] == ("chain", "ss_cold")
    assert order[-1][2:] == ("cv", "")


def test_run_parts():
    found = runtime.steps(CASES / "runtime_run" / "orodic")
    seed = [step for step in found if step.sample == "1"]
    assert len(seed) == 1
    assert (seed[0].bench, seed[0].corner, seed[0].x, seed[0].seconds) == ("chain", "tt", "0.5", pytest.approx(150.0))


@pytest.mark.parametrize("name", ["runtime_missing", "runtime_garbled", "runtime_absent"])
def test_broken_run_is_refused(name):
    with pytest.raises(runtime.TimingError):
        runtime.steps(CASES / name / "orodic")


def test_command_prints_the_total():
    run = subprocess.run([sys.executable, "-m", "orodic.runtime", str(CASES / "runtime_run" / "orodic")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0
    assert "| all | | | | 6 | 10.1 | |" in run.stdout


def test_command_fails_on_a_missing_log():
    run = subprocess.run([sys.executable, "-m", "orodic.runtime", str(CASES / "runtime_missing" / "orodic")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "runtime:" in run.stderr


def test_command_counts_the_folded_devices(tmp_path):
    folded = tmp_path / "pair.spice"
    subprocess.run([sys.executable, "-m", "orodic.fold", str(CASES / "fold_fingers.spice"), str(folded)],
                   cwd=ROOT, check=True, capture_output=True)
    run = subprocess.run([sys.executable, "-m", "orodic.runtime", str(CASES / "runtime_run" / "orodic"),
                          "--folded", str(folded)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "| pair | 10 | 5 |" in run.stdout


def test_command_fails_on_an_unfolded_netlist():
    run = subprocess.run([sys.executable, "-m", "orodic.runtime", str(CASES / "runtime_run" / "orodic"),
                          "--folded", str(CASES / "fold_fingers.spice")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "runtime:" in run.stderr
