# ==============================================================================
# test_crossings.py    Record of the crossings run, from synthetic run folders
# ==============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "crossings" / "record.py"

specification = importlib.util.spec_from_file_location("crossings_record", SCRIPT)
record = importlib.util.module_from_spec(specification)
specification.loader.exec_module(record)


def run_record(name, output):
    return subprocess.run([sys.executable, str(SCRIPT), "SIGNOFF FAIL crossings", "--run", str(CASES / name),
                           "--output", str(output)], cwd=ROOT, capture_output=True, text=True)


def test_chain_table(tmp_path):
    run = run_record("crossings_run", tmp_path / "crossings.md")
    assert run.returncode == 0, run.stderr
    text = (tmp_path / "crossings.md").read_text()
    assert "| ff_hot_low_supply | +0.5 | 264 | +8 | 263.950 | 0.0712 | cv extracted, other blocks schematic |" in text
    assert "| ss_cold_passives_low | 0 | 512 | +0 | 512.410 | 0.2650 | cv extracted, other blocks schematic |" in text
    assert "| ss_cold_passives_low | -0.5 | 770 | +2 | 769.804 | 0.2831 |" in text
    assert "`SIGNOFF FAIL crossings`" in text


def test_each_figure_names_its_netlist(tmp_path):
    run_record("crossings_run", tmp_path / "crossings.md")
    text = (tmp_path / "crossings.md").read_text()
    assert "| cv_phase_margin | ff_hot_low_supply | 61.19 | deg | extracted layout |" in text
    assert "| detector_offset | ss_cold_passives_low | 0.943 | mV | schematic |" in text
    assert "| settling | ff_hot_low_supply x=0.5 | 0.0712 | LSB | cv extracted, other blocks schematic |" in text


def test_chain_on_the_schematic_says_so(tmp_path):
    run_record("crossings_schematic", tmp_path / "crossings.md")
    text = (tmp_path / "crossings.md").read_text()
    assert "| ff_hot_low_supply | +0.5 | 264 | +8 | 263.950 | 0.0712 | schematic |" in text
    assert "other blocks schematic" not in text


@pytest.mark.parametrize("name, message", [
    ("crossings_no_settling", "ss_cold_passives_low x=0: the chain has no settle"),
    ("crossings_no_cells", "no cells file"),
    ("crossings_garbled", "no point or no number"),
    ("absent", "table.md"),
])
def test_broken_run_fails(tmp_path, name, message):
    run = run_record(name, tmp_path / "crossings.md")
    assert run.returncode == 1
    assert message in run.stderr
    assert not (tmp_path / "crossings.md").exists()


def test_unknown_row_is_refused():
    netlists = record.Netlists(ROOT / "crossings" / "crossings.toml", CASES / "crossings_run")
    with pytest.raises(record.RecordError):
        netlists.label({"row": "no_such_row", "where": "ss_cold"})
