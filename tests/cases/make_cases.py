#!/usr/bin/env python3
# ==============================================================================
# make_cases.py    Writes the synthetic raw files of the code tests
# ==============================================================================
"""Writes the raw files in this folder. The tests run it at the start of every session."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.8
EDGE = 2e-9
NAMES = ["time", "v(pd)", "v(valid)"] + [f"v(code{bit})" for bit in range(10)] + ["i(vdda)", "i(vddd)"]


def _step_wave(times, levels, grid):
    """Levels that hold from each time on, with straight edges of EDGE."""
    wave = np.full_like(grid, levels[0], dtype=float)
    for start, before, after in zip(times, levels[:-1], levels[1:]):
        ramp = np.clip((grid - start) / EDGE, 0.0, 1.0)
        wave = np.where(grid >= start, before + (after - before) * ramp, wave)
    return wave


def waveforms(codes, valid_times, pd_fall=9e-6, pd_rise=330e-6, stop=335e-6,
              vdda_ua=50.0, vddd_ua=2.0):
    """PD release, then each code driven while VALID is high, with other codes around it."""
    marks = {0.0, stop, pd_fall, pd_fall + EDGE, pd_rise, pd_rise + EDGE}
    for start in valid_times:
        for offset in (-100e-9, 0.0, 625e-9, 725e-9):
            marks.update({start + offset, start + offset + EDGE})
    grid = np.array(sorted(marks))
    grid = np.union1d(grid, np.linspace(0.0, stop, 120))

    data = {"time": grid}
    data["v(pd)"] = _step_wave([pd_fall, pd_rise], [VDD, 0.0, VDD], grid)
    valid_edges, valid_levels = [], [0.0]
    for start in valid_times:
        valid_edges += [start, start + 625e-9]
        valid_levels += [VDD, 0.0]
    data["v(valid)"] = _step_wave(valid_edges, valid_levels, grid)

    # The code bits carry the announced code only around its VALID pulse; before
    # and after they hold its complement, so a read at the wrong edge shows.
    for bit in range(10):
        edges, levels = [], [0.0]
        for start, code in zip(valid_times, codes):
            edges += [start - 100e-9, start + 725e-9]
            levels += [VDD * (code >> bit & 1), VDD * (~code >> bit & 1)]
        data[f"v(code{bit})"] = _step_wave(edges, levels, grid)

    data["i(vdda)"] = np.full_like(grid, -vdda_ua * 1e-6)
    data["i(vddd)"] = np.full_like(grid, -vddd_ua * 1e-6)
    return data


def header(title, points, binary):
    lines = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(NAMES)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(NAMES):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:" if binary else "Values:")
    return "\n".join(lines) + "\n"


def write_ascii(path, title, data):
    points = len(data["time"])
    body = []
    for point in range(points):
        body.append(f" {point}\t{data[NAMES[0]][point]:.15e}")
        body += [f"\t{data[name][point]:.15e}" for name in NAMES[1:]]
    path.write_text(header(title, points, binary=False) + "\n".join(body) + "\n")


def write_binary(path, title, data):
    points = len(data["time"])
    table = np.column_stack([data[name] for name in NAMES]).astype("<f8")
    path.write_bytes(header(title, points, binary=True).encode() + table.tobytes())


def main():
    note = "synthetic chain run written by tests/cases/make_cases.py"
    write_ascii(HERE / "known_code.raw", note, waveforms([257], [320e-6]))
    write_ascii(HERE / "swapped.raw", note, waveforms([767], [320e-6]))
    write_ascii(HERE / "late_settle.raw", note, waveforms([300, 257], [320e-6, 640e-6], pd_rise=650e-6, stop=655e-6))
    write_ascii(HERE / "early_settle.raw", note, waveforms([257, 300], [320e-6, 640e-6], pd_rise=650e-6, stop=655e-6))
    write_binary(HERE / "known_code_binary.raw", note, waveforms([257], [320e-6]))

    whole = (HERE / "known_code_binary.raw").read_bytes()
    (HERE / "truncated.raw").write_bytes(whole[: len(whole) - 1000])

    text = (HERE / "known_code.raw").read_text().splitlines()
    middle = len(text) // 2
    text[middle] = text[middle].replace("e", "#", 1)
    (HERE / "garbled.raw").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
