# ==============================================================================
# test_codes.py    Code extraction from synthetic chain runs
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from orodic import chain, codes, frame
from orodic.raw import RawError, read

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def conversions(name):
    return codes.conversions(read(CASES / name)[-1])


# ------------------------------------------------------------------------------
# Known code
# ------------------------------------------------------------------------------
def test_known_code_ascii():
    found = conversions("known_code.raw")
    assert [conversion.code for conversion in found] == [257]
    assert found[0].time == pytest.approx(320e-6, abs=5e-9)


def test_known_code_binary():
    assert [conversion.code for conversion in conversions("known_code_binary.raw")] == [257]


def test_known_figures():
    result = chain.figures(CASES / "known_code.raw", x=0.5, limit=3.0)
    assert result["code"] == 257
    assert result["error_lsb"] == pytest.approx(1.0)
    assert result["wake_us"] == pytest.approx(311.0, abs=0.01)
    assert result["supply_ua"] == pytest.approx(52.0, rel=1e-3)


def test_ideal_codes():
    assert codes.ideal_code(-0.5) == pytest.approx(768.0)
    assert codes.ideal_code(0.0) == pytest.approx(512.0)
    assert codes.ideal_code(0.5) == pytest.approx(256.0)


# ------------------------------------------------------------------------------
# Swapped electrodes
# ------------------------------------------------------------------------------
def test_swapped_electrodes_flip_x():
    straight = codes.measurand(conversions("known_code.raw")[0].code)
    swapped = codes.measurand(conversions("swapped.raw")[0].code)
    assert straight == pytest.approx(0.498, abs=1e-3)
    assert swapped == pytest.approx(-straight)


def test_swapped_error_sign():
    straight = chain.figures(CASES / "known_code.raw", x=0.5, limit=3.0)
    swapped = chain.figures(CASES / "swapped.raw", x=-0.5, limit=3.0)
    assert swapped["error_lsb"] == pytest.approx(-straight["error_lsb"])


# ------------------------------------------------------------------------------
# First code and first settled code, in both orders
# ------------------------------------------------------------------------------
def test_first_code_is_the_earliest():
    late = chain.figures(CASES / "late_settle.raw", x=0.5, limit=3.0)
    early = chain.figures(CASES / "early_settle.raw", x=0.5, limit=3.0)
    assert late["code"] == 300
    assert early["code"] == 257


def test_wake_up_waits_for_a_settled_code():
    late = chain.figures(CASES / "late_settle.raw", x=0.5, limit=3.0)
    early = chain.figures(CASES / "early_settle.raw", x=0.5, limit=3.0)
    assert late["wake_us"] == pytest.approx(631.0, abs=0.01)
    assert early["wake_us"] == pytest.approx(311.0, abs=0.01)


def test_no_settled_code_gives_no_wake_up():
    result = chain.figures(CASES / "known_code.raw", x=0.0, limit=3.0)
    assert "wake_us" not in result
    assert result["error_lsb"] == pytest.approx(-255.0)


# ------------------------------------------------------------------------------
# Code-equivalent ratio
# ------------------------------------------------------------------------------
# VDET - VCM is 0.1 V (0.3 V in ratio_low) only around the top-plate release
# and VREF - VCM 0.4 V only around the last strobe, so a read at another edge,
# without VCM or with the two swapped gives another figure.
@pytest.mark.parametrize("name, ratio", [("known_code.raw", 256.0), ("ratio_low.raw", 768.0)])
def test_known_ratio(name, ratio):
    plot = read(CASES / name)[-1]
    found, sample, decision = codes.code_ratio(plot)
    assert found == pytest.approx(ratio, abs=1e-6)
    # the synthetic edges cross half their swing 1 ns after they start
    assert sample == pytest.approx(320e-6 - 26 * 625e-9 + 1e-9 - codes.LEAD, abs=0.1e-9)
    assert decision == pytest.approx(320e-6 - 625e-9 + 1e-9 - codes.LEAD, abs=0.1e-9)


def test_ratio_of_the_first_frame():
    assert chain.figures(CASES / "late_settle.raw", x=0.5, limit=3.0)["ratio_lsb"] == pytest.approx(256.0, abs=1e-6)


def test_valid_time():
    assert chain.figures(CASES / "late_settle.raw", x=0.5, limit=3.0)["valid_us"] == pytest.approx(311.0, abs=0.01)


def test_ratio_needs_the_top_plate():
    with pytest.raises(RawError):
        chain.figures(CASES / "no_top_plate.raw", x=0.5, limit=3.0)


# ------------------------------------------------------------------------------
# Settling before the hold and the top-plate release
# ------------------------------------------------------------------------------
# VDET takes its levels only at the four reading instants, so a read at the
# wrong edge, a period off or against the wrong LSB gives another figure.
@pytest.mark.parametrize("name, hold, release, worst", [
    ("known_code.raw", 0.3, -0.2, 0.3),
    ("settle_release.raw", -0.04, 0.12, 0.12),
])
def test_known_settling(name, hold, release, worst):
    result = chain.figures(CASES / name, x=0.5, limit=3.0)
    assert result["settle_hold_lsb"] == pytest.approx(hold, abs=1e-6)
    assert result["settle_release_lsb"] == pytest.approx(release, abs=1e-6)
    assert result["settle_lsb"] == pytest.approx(worst, abs=1e-6)


def test_settling_of_the_first_frame():
    assert chain.figures(CASES / "late_settle.raw", x=0.5, limit=3.0)["settle_lsb"] == pytest.approx(0.3, abs=1e-6)


def test_probe_periods_from_the_controller():
    counts = frame.read()
    assert codes.hold_to_release_periods() == (counts["TOP_RELEASE"] - counts["HOLD"]) // 16 == 14


def test_hold_off_a_probe_peak_is_refused(monkeypatch):
    counts = dict(frame.read(), HOLD=250)
    monkeypatch.setattr(frame, "read", lambda: counts)
    codes.hold_to_release_periods.cache_clear()
    try:
        with pytest.raises(frame.FrameError, match="230 clocks apart"):
            codes.hold_to_release_periods()
    finally:
        codes.hold_to_release_periods.cache_clear()


@pytest.mark.parametrize("name", ["no_track.raw", "no_hold.raw"])
def test_settling_needs_the_hold(name):
    with pytest.raises(RawError):
        chain.figures(CASES / name, x=0.5, limit=3.0)


# ------------------------------------------------------------------------------
# Broken input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["truncated.raw", "garbled.raw"])
def test_broken_raw_is_refused(name):
    with pytest.raises(RawError):
        read(CASES / name)


@pytest.mark.parametrize("name", ["truncated.raw", "garbled.raw", "missing.raw", "no_top_plate.raw",
                                  "no_track.raw", "no_hold.raw"])
def test_broken_raw_fails_the_command(name):
    run = subprocess.run([sys.executable, "-m", "orodic.chain", str(CASES / name), "--x", "0.5", "--limit", "3"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "chain:" in run.stderr
    assert "error_lsb" not in run.stdout


def test_command_prints_figures():
    run = subprocess.run([sys.executable, "-m", "orodic.chain", str(CASES / "known_code.raw"), "--x", "0.5", "--limit", "3"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0
    assert "error_lsb = 1" in run.stdout
    assert "wake_us = 311" in run.stdout
    assert "settle_lsb = 0.3\n" in run.stdout
    assert "settle_release_lsb = -0.2\n" in run.stdout
