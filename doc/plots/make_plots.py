#!/usr/bin/env python3
# ==============================================================================
# make_plots.py    Datasheet plots from a chain run
# ==============================================================================
"""Writes doc/plots/chain_frame.png from the raw file of one chain run."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from orodic import codes  # noqa: E402
from orodic.raw import read  # noqa: E402

HERE = Path(__file__).resolve().parent


def frame(raw_path, label, output):
    plot = read(raw_path)[-1]
    time = plot["time"] * 1e6
    release = codes.release_time(plot) * 1e6
    first = codes.conversions(plot)[0]

    figure, axes = plt.subplots(2, 1, figsize=(7.0, 4.6), sharex=True, dpi=100)
    axes[0].plot(time, plot["v(xdut.vcv)"], lw=0.4, color="0.55", label="vcv")
    axes[0].plot(time, plot["v(xdut.vdet)"], lw=1.0, color="tab:blue", label="vdet")
    axes[0].plot(time, plot["v(xdut.vref)"], lw=1.0, color="tab:red", label="VREF")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right", fontsize=8, ncol=3)
    axes[0].set_title(f"First conversion after PD release, {label}: code {first.code}", fontsize=9)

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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", help="chain.raw of one chain run")
    parser.add_argument("--label", default="tt, x = +0.5, schematic")
    options = parser.parse_args()
    frame(options.raw, options.label, HERE / "chain_frame.png")


if __name__ == "__main__":
    main()
