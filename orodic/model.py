# ==============================================================================
# model.py    Parameters and runs of the real-number model
# ==============================================================================

import subprocess
from pathlib import Path

from .spice import ROOT, SpiceError, figures, require

SOURCES = ("rtl/orodic_ctrl.sv", "model/orodic_model.sv", "model/orodic_run.sv")

# ------------------------------------------------------------------------------
# Block benches and the parameters that each gives
# ------------------------------------------------------------------------------
# Deck, then the model's plusarg for each figure that the deck prints.
BLOCKS = {
    "passives": ("benches/passives.sp", {
        "rf_mohm": "rf_mohm", "cf_pf": "cf_pf", "rl1_kohm": "rl1_kohm",
        "cl1_pf": "cl1_pf", "rl2_kohm": "rl2_kohm", "cload_pf": "cload_pf",
        "rsum_kohm": "rsum_kohm", "cs_pf": "cs_pf"}),
    "cv_loop": ("benches/cv_loop.sp", {
        "dc_gain_db": "dc_gain_db", "gbw_mhz": "gbw_mhz"}),
    "detector": ("benches/detector.sp", {
        "offset_mv": "det_offset_mv", "gain_error_pct": "det_gain_err_pct",
        "ripple_pct": "det_ripple_pct"}),
    "refhold": ("benches/refhold.sp", {
        "offset_low_mv": "hold_low_mv", "offset_high_mv": "hold_high_mv"}),
    "comparator_spread": ("benches/comparator_spread.sp", {
        "offset_zero_mv": "cmp_zero_mv", "offset_full_mv": "cmp_full_mv"}),
}

# Parameters whose sign carries an offset, drawn again in a mismatch record
OFFSETS = ("det_offset_mv", "hold_low_mv", "hold_high_mv", "cmp_zero_mv", "cmp_full_mv")


class ModelError(Exception):
    pass


def parameters(logs):
    """The model's parameters from the block benches' logs, by block name."""
    result = {}
    for block, (_, names) in BLOCKS.items():
        if block not in logs:
            raise ModelError(f"no log of block bench {block}")
        found = require(figures(logs[block]), names, block)
        for printed, plusarg in names.items():
            result[plusarg] = found[printed]
    return result


def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(output)] + [str(ROOT / s) for s in SOURCES]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed: {done.stderr.strip()}")
    return output


def run(vvp, x, params, **extra):
    """One conversion; returns code, code_real and the model's levels."""
    arguments = [f"+x={x!r}"]
    arguments += [f"+{name}={value!r}" for name, value in sorted(params.items())]
    arguments += [f"+{name}={value!r}" for name, value in sorted(extra.items())]
    done = subprocess.run(["vvp", "-n", str(vvp)] + arguments,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"model run at x = {x} failed: {done.stdout.strip()} {done.stderr.strip()}")
    try:
        found = require(figures(done.stdout), ["code", "code_real"], f"model at x = {x}")
    except SpiceError as error:
        raise ModelError(str(error)) from None
    found["code"] = int(found["code"])
    return found


def ideal_code(x):
    return 1024.0*(1.0 - x)/2.0


def endpoint_inl(ideal, measured):
    """Largest distance of measured from the line through its end points."""
    if len(ideal) != len(measured) or len(ideal) < 3:
        raise ModelError("nonlinearity needs at least three points")
    span = ideal[-1] - ideal[0]
    if span == 0:
        raise ModelError("nonlinearity needs distinct end points")
    slope = (measured[-1] - measured[0])/span
    return max(abs(m - (measured[0] + slope*(i - ideal[0]))) for i, m in zip(ideal, measured))
