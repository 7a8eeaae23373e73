#!/usr/bin/env python3
# ==============================================================================
# make_plots.py    Datasheet plots from the sign-off and records runs
# ==============================================================================
"""Writes the datasheet's curves into doc/plots.

    python3 doc/plots/make_plots.py [--signoff build/signoff] [--chain RAW]
                                    [--records build/records]

reads the sign-off run's folder (make signoff), the raw file of one chain
run (signoff sim signoff/orodic.toml chain --corner tt --at x=0.5 --out
build/chain) and the records' folder (make records). A run that is missing
stops the script.
"""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

from orodic import codes  # noqa: E402
from orodic.raw import read  # noqa: E402
from orodic.spice import figures  # noqa: E402

HERE = Path(__file__).resolve().parent
BUILD = HERE.parent.parent / "build"
CORNERS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def require(path):
    if not path.exists():
        raise SystemExit(f"make_plots: {path} is missing")
    return path


# ------------------------------------------------------------------------------
# Frame of the first conversion
# ------------------------------------------------------------------------------
def frame(raw, output):
    plot = read(require(raw))[-1]
    time = plot["time"] * 1e6
    release = codes.release_time(plot) * 1e6
    first = codes.conversions(plot)[0]

    figure, axes = plt.subplots(2, 1, figsize=(7.0, 4.6), sharex=True, dpi=100)
    axes[0].plot(time, plot["v(xdut.vcv)"], lw=0.4, color="0.55", label="vcv")
    axes[0].plot(time, plot["v(xdut.vdet)"], lw=1.0, color="tab:blue", label="vdet")
    axes[0].plot(time, plot["v(xdut.vref)"], lw=1.0, color="tab:red", label="VREF")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right", fontsize=8, ncol=3)
    axes[0].set_title(f"First conversion after PD release, tt, x = +0.5, "
                      f"schematic with extracted C/V: code {first.code}", fontsize=9)

    axes[1].plot(time, plot["v(xdut.ib_cv)"], lw=1.0, color="tab:green", label="C/V bias gate")
    axes[1].plot(time, plot["v(pd)"], lw=0.8, color="0.3", label="PD")
    axes[1].plot(time, plot["v(valid)"], lw=0.8, color="tab:purple", label="VALID")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel(f"time (us), PD released at {release:.1f} us")
    axes[1].legend(loc="center right", fontsize=8)
    for axis in axes:
        axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Transfer error against x
# ------------------------------------------------------------------------------
def chain_points(signoff):
    """Transfer error of the chain runs, by corner, from the sign-off table."""
    points = {corner: [] for corner in CORNERS}
    with open(require(signoff / "values.csv"), newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] not in ("transfer_error", "transfer_error_typ"):
                continue
            corner, _, condition = row["where"].partition(" ")
            if corner in points and condition.startswith("x="):
                point = (float(condition[2:]), float(row["value"]))
                if point not in points[corner]:
                    points[corner].append(point)
    return points


def transfer(signoff, output):
    figure, axis = plt.subplots(figsize=(7.0, 3.6), dpi=100)
    points = chain_points(signoff)
    for corner, colour in CORNERS.items():
        sweep = require(signoff / "model_sweep" / corner / "sweep.csv")
        with open(sweep, newline="") as handle:
            rows = list(csv.DictReader(handle))
        x = [float(row["x"]) for row in rows]
        error = [float(row["code"]) - float(row["ideal"]) for row in rows]
        real = [float(row["code_real"]) - float(row["ideal"]) for row in rows]
        axis.step(x, error, where="mid", lw=0.8, color=colour, alpha=0.5)
        axis.plot(x, real, lw=1.2, color=colour, label=f"model, {corner}")
        if points[corner]:
            px, py = zip(*sorted(points[corner]))
            axis.plot(px, py, "o", color=colour, ms=6, mfc="none", label=f"transistors, {corner}")
    axis.axhline(3, color="0.4", lw=0.6, ls="--")
    axis.axhline(-3, color="0.4", lw=0.6, ls="--")
    axis.set_xlabel("x")
    axis.set_ylabel("transfer error (LSB)")
    axis.set_ylim(-4, 4)
    axis.set_title("Model (extracted C/V parameters, 33 points) and chain on transistors; "
                   "steps are the model's codes", fontsize=9)
    axis.legend(fontsize=7, ncol=3, loc="lower left")
    axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# ------------------------------------------------------------------------------
# C/V loop gain
# ------------------------------------------------------------------------------
def loop_gain(cv, output):
    figure, axes = plt.subplots(2, 1, figsize=(7.0, 4.6), sharex=True, dpi=100)
    styles = {"tot_p05": "-", "c1_p05": "--", "tot_m05": "-.", "c1_m05": ":"}
    for corner, colour in CORNERS.items():
        for case, style in styles.items():
            data = numpy.loadtxt(require(cv / "cv_loop" / corner / f"loop_{case}.txt"))
            frequency, magnitude, phase = data[:, 0], data[:, 1], data[:, 3]
            label = f"{corner}, {case.replace('_', ' ').replace('p05', 'x=+0.5').replace('m05', 'x=-0.5')}"
            axes[0].semilogx(frequency, 20*numpy.log10(magnitude), style, color=colour, lw=0.9, label=label)
            axes[1].semilogx(frequency, phase, style, color=colour, lw=0.9)
    axes[0].axhline(0, color="0.4", lw=0.6)
    axes[0].set_ylabel("loop gain (dB)")
    axes[0].set_title("C/V loop gain with sensor and parasitics, total and C1 phases, extracted", fontsize=9)
    axes[0].legend(fontsize=6, ncol=3)
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    for axis in axes:
        axis.grid(True, lw=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Mismatch spread
# ------------------------------------------------------------------------------
def seed_errors(folder, x):
    """Transfer errors of a chain's mismatch seeds, from each run's post.log."""
    errors = []
    for run in sorted(folder.glob(f"tt_x_{x}_sample_*")):
        found = figures(require(run / "post.log").read_text())
        if "error_lsb" in found:
            errors.append(found["error_lsb"])
    if len(errors) != 10:
        raise SystemExit(f"make_plots: {folder} holds {len(errors)} seeds at x = {x}, not 10")
    return numpy.array(errors)


def mismatch(records, signoff, output):
    with open(require(records / "model" / "spec" / "records" / "tt" / "mismatch.csv"),
              newline="") as handle:
        rows = list(csv.DictReader(handle))
    seeds = {"+0.5": (seed_errors(signoff / "chain", "0.5"), "sign-off"),
             "-0.5": (seed_errors(records / "chain" / "spec" / "chain", "-0.5"), "make records")}
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.0), sharey=True, dpi=100)
    for axis, x in ((axes[0], "+0.5"), (axes[1], "-0.5")):
        errors = numpy.array([float(row[f"error_{x}"]) for row in rows])
        chain, run = seeds[x]
        low = min(errors.min(), chain.min())
        high = max(errors.max(), chain.max())
        bins = numpy.arange(low - 0.5, high + 1.5)
        axis.hist(errors, bins=bins, color="tab:blue", alpha=0.7, density=True,
                  label=f"model, {len(errors)} draws, sigma {errors.std():.2f} LSB")
        axis.hist(chain, bins=bins, histtype="step", color="tab:red", lw=1.4, density=True,
                  label=f"transistors, 10 seeds ({run}), sigma {chain.std(ddof=1):.2f} LSB")
        axis.set_title(f"x = {x}", fontsize=9)
        axis.set_xlabel("transfer error (LSB)")
        axis.legend(fontsize=6)
        axis.grid(True, lw=0.3)
    axes[0].set_ylabel("fraction of runs")
    figure.suptitle("Transfer error under mismatch at tt: model with the block benches' offset "
                    "sigmas, and the chain", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--signoff", type=Path, default=BUILD / "signoff")
    parser.add_argument("--chain", type=Path,
                        default=BUILD / "chain" / "spec" / "chain" / "tt_x_0.5" / "chain.raw")
    parser.add_argument("--records", type=Path, default=BUILD / "records")
    options = parser.parse_args()

    frame(options.chain, HERE / "chain_frame.png")
    transfer(options.signoff / "orodic" / "spec", HERE / "transfer_error.png")
    loop_gain(options.signoff / "cv" / "spec", HERE / "cv_loop_gain.png")
    mismatch(options.records, options.signoff / "orodic" / "spec", HERE / "mismatch.png")


if __name__ == "__main__":
    main()
