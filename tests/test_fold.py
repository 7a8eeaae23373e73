# ==============================================================================
# test_fold.py    Folding of extracted fingers, on small netlists
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from orodic import fold

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def devices(text):
    """Each MOSFET line of a netlist by name, with its nets and parameters."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and fold.MOSFET.match(words[5]):
            parameters = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:6], {key: float(value) for key, value in parameters.items()})
    return found


def folded(name):
    return fold.fold((CASES / name).read_text())


def test_fingers_become_one_device():
    text, before, after = folded("fold_fingers.spice")
    assert (before, after) == (10, 5)
    found = devices(text)
    assert sorted(found) == ["X0", "X3", "X6", "X7", "X8"]

    nets, parameters = found["X0"]
    assert nets == ["OUT", "INP", "TAIL", "VSS", "sky130_fd_pr__nfet_01v8_lvt"]
    assert parameters["w"] == pytest.approx(10.5)
    assert parameters["nf"] == 3
    assert parameters["l"] == 5


def test_turned_finger_keeps_its_sides():
    # X1 has TAIL as its drain, so its drain side joins the device's source
    nets, parameters = devices(folded("fold_fingers.spice")[0])["X0"]
    assert parameters["ad"] == pytest.approx(1.25)
    assert parameters["pd"] == pytest.approx(9.5)
    assert parameters["as"] == pytest.approx(1.5)
    assert parameters["ps"] == pytest.approx(11.4)


def test_dummies():
    found = devices(folded("fold_fingers.spice")[0])
    assert "X4" not in found
    nets, parameters = found["X3"]
    assert nets[:4] == ["TAIL", "TAIL", "TAIL", "VSS"]
    assert parameters["nf"] == 2
    assert parameters["w"] == pytest.approx(7.0)
    assert parameters["as"] == pytest.approx(9.4)
    assert parameters["ps"] == pytest.approx(70.2)


def test_unlike_fingers_stay_apart():
    found = devices(folded("fold_fingers.spice")[0])
    assert found["X6"][1]["nf"] == 2
    assert found["X6"][1]["w"] == pytest.approx(2.0)
    assert "nf" not in found["X7"][1] and found["X7"][1]["l"] == pytest.approx(0.3)
    assert "nf" not in found["X8"][1] and found["X8"][1]["w"] == pytest.approx(2.0)


def canonical(text):
    """Devices as sets of nets with the diffusion of each side, whatever the order of lines."""
    found = set()
    for nets, parameters in devices(text).values():
        drain, gate, source, bulk, model = nets
        sides = frozenset({(drain, parameters["ad"], parameters["pd"]),
                           (source, parameters["as"], parameters["ps"])})
        found.add((gate, bulk, model, parameters["l"], parameters["w"], parameters.get("nf", 1), sides))
    return found


def test_order_of_lines_does_not_matter():
    lines = (CASES / "fold_fingers.spice").read_text().replace("\n+ ", " ").splitlines()
    body = lines[2:-1]
    reordered = "\n".join(lines[:2] + body[::-1] + lines[-1:]) + "\n"
    forward = canonical(folded("fold_fingers.spice")[0])
    assert len(forward) == 5
    assert canonical(fold.fold(reordered)[0]) == forward


def test_wiring_is_kept():
    text = folded("fold_fingers.spice")[0]
    assert "X5 net_1 net_2 VSS sky130_fd_pr__res_high_po_0p35 l=41.35" in text
    assert "Cw0 OUT VSS 1.5e-15" in text
    assert "Cw1 INP TAIL 2e-16" in text
    assert text.splitlines()[1].startswith(".subckt pair")
    assert text.splitlines()[-1] == ".ends pair"


@pytest.mark.parametrize("name", ["fold_unknown_line.spice", "fold_bad_width.spice",
                                  "fold_no_ends.spice", "fold_multiplied.spice"])
def test_broken_netlist_is_refused(name):
    with pytest.raises(fold.FoldError):
        folded(name)


def run_command(source, output):
    return subprocess.run([sys.executable, "-m", "orodic.fold", str(source), str(output)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_writes_the_netlist(tmp_path):
    run = run_command(CASES / "fold_fingers.spice", tmp_path / "out" / "pair.spice")
    assert run.returncode == 0, run.stderr
    text = (tmp_path / "out" / "pair.spice").read_text()
    assert text.startswith("* Folded by orodic/fold.py")
    assert "10 MOSFETs as 5" in text.splitlines()[0]


@pytest.mark.parametrize("name", ["fold_no_ends.spice", "absent.spice"])
def test_command_fails_without_a_netlist(tmp_path, name):
    run = run_command(CASES / name, tmp_path / "pair.spice")
    assert run.returncode != 0
    assert not (tmp_path / "pair.spice").exists()
