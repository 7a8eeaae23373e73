#!/usr/bin/env python3
# ==============================================================================
# make_cases.py    Writes the synthetic raw files of the code tests
# ==============================================================================
"""Writes the raw files in this folder. The tests run it at the start of every session."""

import os
import shutil
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.8
EDGE = 2e-9
CLOCK = 625e-9
VCM = 0.9
NAMES = (["time", "v(pd)", "v(valid)"] + [f"v(code{bit})" for bit in range(10)] + ["i(vdda)", "i(vddd)"]
         + ["v(vcm)", "v(xdut.vdet)", "v(xdut.vref)", "v(xdut.trk_t)", "v(xdut.tops_t)", "v(xdut.cmpclk_t)"])
PERIOD = 16 * CLOCK


def _step_wave(times, levels, grid):
    """Levels that hold from each time on, with straight edges of EDGE."""
    wave = np.full_like(grid, levels[0], dtype=float)
    for start, before, after in zip(times, levels[:-1], levels[1:]):
        ramp = np.clip((grid - start) / EDGE, 0.0, 1.0)
        wave = np.where(grid >= start, before + (after - before) * ramp, wave)
    return wave


def _frame_times(start):
    """Top-plate release, its return and the ten comparator strobes of the frame whose VALID rises at start."""
    release = start - 26 * CLOCK
    strobes = [start - (19 - 2 * bit) * CLOCK for bit in range(10)]
    return release, start + CLOCK, strobes


def _track_times(start):
    """Start of tracking and the hold of the frame whose VALID rises at start."""
    hold = start - 250 * CLOCK
    return hold - 220 * CLOCK, hold


def waveforms(codes, valid_times, pd_fall=9e-6, pd_rise=330e-6, stop=335e-6,
              vdda_ua=50.0, vddd_ua=2.0, sampled=0.1, held=0.4, settle=(0.3, -0.2), hold_falls=True):
    """PD release, then each code driven while VALID is high, with other codes around it.

    VDET - VCM is the sampled level only around the top-plate release, and
    VREF - VCM the held level only around the last strobe, so a read at any
    other edge gives another ratio. VDET moves by settle (hold, release) in
    LSB of the held level over the probe period before each of the two edges,
    and sits elsewhere outside those four instants.
    """
    marks = {0.0, stop, pd_fall, pd_fall + EDGE, pd_rise, pd_rise + EDGE}
    for start in valid_times:
        for offset in (-100e-9, 0.0, 625e-9, 725e-9):
            marks.update({start + offset, start + offset + EDGE})
        release, back, strobes = _frame_times(start)
        track, hold = _track_times(start)
        moments = [release, back, track, hold, hold - PERIOD, release - PERIOD]
        for moment in moments + strobes + [moment + CLOCK / 2 for moment in strobes]:
            marks.update({moment - 300e-9, moment, moment + EDGE, moment + 300e-9})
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

    # The top plate sits on VCM (switch drive high) except from its release to
    # the next frame; the strobe pulses last half a clock. The track drive
    # rises some clocks after the frame starts and falls at the hold.
    top_edges, top_levels, strobe_edges, strobe_levels = [], [VDD], [], [0.0]
    track_edges, track_levels = [], [0.0]
    detector_edges, detector_levels, reference_edges, reference_levels = [], [VCM + 0.2], [], [VCM + 0.5]
    lsb = held / 1024
    for start in valid_times:
        release, back, strobes = _frame_times(start)
        top_edges += [release, back]
        top_levels += [0.0, VDD]
        track, hold = _track_times(start)
        track_edges += [track, hold] if hold_falls else [track]
        track_levels += [VDD, 0.0] if hold_falls else [VDD]
        for moment in strobes:
            strobe_edges += [moment, moment + CLOCK / 2]
            strobe_levels += [VDD, 0.0]
        readings = [(hold - PERIOD, 0.25), (hold, 0.25 + settle[0] * lsb),
                    (release - PERIOD, sampled - settle[1] * lsb), (release, sampled)]
        for moment, level in readings:
            detector_edges += [moment - 300e-9, moment + 300e-9]
            detector_levels += [VCM + level, VCM + 0.38]
        reference_edges += [strobes[-1] - 300e-9, strobes[-1] + 300e-9]
        reference_levels += [VCM + held, VCM + 0.2]
    data["v(vcm)"] = np.full_like(grid, VCM)
    data["v(xdut.trk_t)"] = _step_wave(track_edges, track_levels, grid)
    data["v(xdut.tops_t)"] = _step_wave(top_edges, top_levels, grid)
    data["v(xdut.cmpclk_t)"] = _step_wave(strobe_edges, strobe_levels, grid)
    data["v(xdut.vdet)"] = _step_wave(detector_edges, detector_levels, grid)
    data["v(xdut.vref)"] = _step_wave(reference_edges, reference_levels, grid)
    return data


def header(title, points, binary, names=NAMES):
    lines = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:" if binary else "Values:")
    return "\n".join(lines) + "\n"


def write_ascii(path, title, data, names=NAMES):
    points = len(data["time"])
    body = []
    for point in range(points):
        body.append(f" {point}\t{data[names[0]][point]:.15e}")
        body += [f"\t{data[name][point]:.15e}" for name in names[1:]]
    path.write_text(header(title, points, binary=False, names=names) + "\n".join(body) + "\n")


def write_binary(path, title, data):
    points = len(data["time"])
    table = np.column_stack([data[name] for name in NAMES]).astype("<f8")
    path.write_bytes(header(title, points, binary=True).encode() + table.tobytes())


# ------------------------------------------------------------------------------
# Tables of the accuracy run
# ------------------------------------------------------------------------------
ACCURACY_POINTS = {
    "tt x=0.5": (256, 317.252, 256.210, 256.180),
    "ss_cold x=0.5": (257, 317.254, 256.520, 256.561),
    "ff_hot x=0.5": (256, 317.250, 255.902, 255.871),
    "ss_cold x=-0.5": (769, 317.254, 768.640, 768.603),
}


# VDET's change before the hold and before the release, chain and tight deck
ACCURACY_SETTLING = {
    "tt x=0.5": ((0.121, 0.098), (0.118, 0.102)),
    "ss_cold x=0.5": ((0.272, 0.231), (0.268, 0.236)),
    "ff_hot x=0.5": ((0.083, 0.071), (0.081, 0.069)),
    "ss_cold x=-0.5": ((-0.265, -0.228), (-0.261, -0.233)),
}


def accuracy_rows(points, valid_shift=None, code_shift=None, settling=ACCURACY_SETTLING):
    """Rows of spec/values.csv as the accuracy run writes them; the tight deck's VALID and code may be shifted."""
    rows = ["row,where,value,unit,netlist"]
    for where, (code, valid, fast, tight) in points.items():
        end = "high" if "x=0.5" in where else "low"
        shift = (valid_shift or {}).get(where, 0.0)
        step = (code_shift or {}).get(where, 0)
        fast_settling, tight_settling = settling[where]
        for bench, ratio, valid_time, found, (hold, release) in (
                ("chain", fast, valid, code, fast_settling),
                ("chain_tight", tight, valid + shift, code + step, tight_settling)):
            rows.append(f"{bench}_code_{end},{where},{found},,schematic")
            rows.append(f"{bench}_valid_{end},{where},{valid_time},us,schematic")
            rows.append(f"{bench}_ratio_{end},{where},{ratio},LSB,schematic")
            rows.append(f"{bench}_settle_{end},{where},{max(abs(hold), abs(release))},LSB,schematic")
            rows.append(f"{bench}_settle_hold_{end},{where},{hold},LSB,schematic")
            rows.append(f"{bench}_settle_release_{end},{where},{release},LSB,schematic")
    return rows


def write_accuracy_cases():
    (HERE / "accuracy_accepted.csv").write_text("\n".join(accuracy_rows(ACCURACY_POINTS)) + "\n")

    # One point off in each direction by ratio, one by a code and one by a clock edge
    for name, where, change in (("ratio_above", "tt x=0.5", (256, 317.252, 256.240, 256.180)),
                                ("ratio_below", "ss_cold x=-0.5", (769, 317.254, 768.540, 768.603))):
        points = dict(ACCURACY_POINTS, **{where: change})
        (HERE / f"accuracy_{name}.csv").write_text("\n".join(accuracy_rows(points)) + "\n")
    other_code = accuracy_rows(ACCURACY_POINTS, code_shift={"ff_hot x=0.5": 1})
    (HERE / "accuracy_code.csv").write_text("\n".join(other_code) + "\n")
    late = accuracy_rows(ACCURACY_POINTS, valid_shift={"ss_cold x=0.5": 0.625})
    (HERE / "accuracy_valid.csv").write_text("\n".join(late) + "\n")

    # The hold's change off at one point; the release's off at another, where
    # the hold's change is the larger and the settling figures still agree
    for name, where, change in (("settle_hold", "ss_cold x=0.5", ((0.280, 0.231), (0.268, 0.236))),
                                ("settle_release", "tt x=0.5", ((0.121, 0.090), (0.118, 0.102)))):
        rows = accuracy_rows(ACCURACY_POINTS, settling=dict(ACCURACY_SETTLING, **{where: change}))
        (HERE / f"accuracy_{name}.csv").write_text("\n".join(rows) + "\n")

    rows = accuracy_rows(ACCURACY_POINTS)
    (HERE / "accuracy_missing.csv").write_text("\n".join(row for row in rows if not row.startswith("chain_tight_ratio_low")) + "\n")
    (HERE / "accuracy_no_settling.csv").write_text(
        "\n".join(row for row in rows if not row.startswith("chain_settle_release_high")) + "\n")
    rows[3] = rows[3].replace("256.21", "2#6.21")
    (HERE / "accuracy_garbled.csv").write_text("\n".join(rows) + "\n")



# ------------------------------------------------------------------------------
# Tables of the two runs of the fold comparison
# ------------------------------------------------------------------------------
FOLD_LOOP = {"tt": (66.297, 9.6377), "ss_cold": (71.006, 8.1611), "ff_hot": (62.284, 11.867)}
FOLD_CHAIN = {"tt x=0.5": (256, 317.252, 256.210), "ss_cold x=0.5": (256, 317.249, 256.650),
              "ff_hot x=0.5": (256, 317.255, 255.900), "ss_cold x=-0.5": (768, 317.249, 768.420)}


def fold_rows(loop, chain):
    """Rows of spec/values.csv as a run of fold/fold.toml writes them."""
    rows = ["row,where,value,unit,netlist"]
    for corner, (phase, gbw) in loop.items():
        rows.append(f"cv_phase_margin,{corner},{phase},deg,layout")
        rows.append(f"cv_gain_bandwidth,{corner},{gbw},MHz,layout")
    for where, (code, valid, ratio) in chain.items():
        end = "high" if "x=0.5" in where else "low"
        rows.append(f"chain_code_{end},{where},{code},,layout")
        rows.append(f"chain_valid_{end},{where},{valid},us,layout")
        rows.append(f"chain_ratio_{end},{where},{ratio},LSB,layout")
    return "\n".join(rows) + "\n"


def write_fold_cases():
    (HERE / "fold_magic.csv").write_text(fold_rows(FOLD_LOOP, FOLD_CHAIN))

    # Within every bound, then one figure past each bound, each in its own table
    near = dict(FOLD_LOOP, ss_cold=(70.842, 8.2176))
    (HERE / "fold_accepted.csv").write_text(fold_rows(near, dict(FOLD_CHAIN, **{"tt x=0.5": (256, 317.253, 256.170)})))
    for name, loop, chain in (
            ("phase", dict(FOLD_LOOP, ff_hot=(62.034, 11.867)), FOLD_CHAIN),
            ("gbw", dict(FOLD_LOOP, tt=(66.297, 9.5306)), FOLD_CHAIN),
            ("ratio", FOLD_LOOP, dict(FOLD_CHAIN, **{"ss_cold x=-0.5": (768, 317.249, 768.480)})),
            ("code", FOLD_LOOP, dict(FOLD_CHAIN, **{"ff_hot x=0.5": (257, 317.255, 255.900)}))):
        (HERE / f"fold_{name}.csv").write_text(fold_rows(loop, chain))

    rows = fold_rows(FOLD_LOOP, FOLD_CHAIN).splitlines()
    (HERE / "fold_missing.csv").write_text("\n".join(row for row in rows if not row.startswith("chain_valid_low")) + "\n")
    rows[1] = rows[1].replace("66.297", "66.2#7")
    (HERE / "fold_garbled.csv").write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# Run folders of a sign-off run, with timed logs
# ------------------------------------------------------------------------------
def timed_step(folder, kind, start, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    command, log = folder / f"{kind}.log.cmd", folder / f"{kind}.log"
    command.write_text(f"{kind}\n")
    log.write_text(f"{kind} done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def write_runtime_cases():
    start = 1.8e9
    for name in ("runtime_run", "runtime_missing", "runtime_garbled"):
        shutil.rmtree(HERE / name, ignore_errors=True)
    run = HERE / "runtime_run" / "orodic"
    # The seed takes longer than the nominal run at tt, the first x longer than
    # the second at ss_cold, so the longest run is found in either order.
    timed_step(run / "spec" / "chain" / "tt_x_0.5", "run", start, 120.0)
    timed_step(run / "spec" / "chain" / "tt_x_0.5", "post", start + 120.0, 1.0)
    timed_step(run / "spec" / "chain" / "tt_x_0.5_sample_1", "run", start, 150.0)
    timed_step(run / "spec" / "chain" / "ss_cold_x_-0.5", "run", start, 200.0)
    timed_step(run / "spec" / "chain" / "ss_cold_x_0.5", "run", start, 100.0)
    timed_step(run / "spec" / "detector" / "tt", "run", start, 30.0)
    timed_step(run / "cells" / "cv", "extract", start, 6.0)

    missing = HERE / "runtime_missing" / "orodic" / "spec" / "chain" / "tt_x_0.5"
    timed_step(missing, "run", start, 120.0)
    (missing / "run.log").unlink()
    garbled = HERE / "runtime_garbled" / "orodic" / "spec" / "chain" / "tt_x_0.5"
    timed_step(garbled, "run", start, -5.0)



# ------------------------------------------------------------------------------
# Run folders of the spread comparison
# ------------------------------------------------------------------------------
# Comparator offsets of ten seeds and two corners in mV, the detector's are the
# same scaled by 4. The cheap benches read 1 uV off and take a quarter of the time.
SPREAD_OFFSETS = [0.0322, -0.1260, 0.0655, 0.1240, -0.0410, 0.0010, 0.0875, -0.0620, 0.0150, -0.0930]
SPREAD_NOMINAL = {"ss_cold": 0.0412, "ff_hot": -0.0285}


def spread_step(folder, place, value, seconds):
    timed_step(folder / place, "run", 1.8e9, seconds)
    (folder / place / "run.log").write_text(f"Circuit: spread\noffset_mv = {value:.7g}\n")
    os.utime(folder / place / "run.log", (1.8e9 + seconds, 1.8e9 + seconds))


def write_spread_run(name, cheap_shift_uv=1.0, cheap_seconds=20.0, drop=None, size=1.0, cheap_gain=1.0):
    run = HERE / name / "spreads"
    for full, cheap, scale, seconds in (("comparator_offset", "comparator_spread", 1.0, 80.0),
                                        ("detector", "detector_spread", 4.0, 75.0)):
        places = {f"tt_sample_{index + 1}": size * value for index, value in enumerate(SPREAD_OFFSETS)}
        places.update(SPREAD_NOMINAL)
        for place, value in places.items():
            spread_step(run / "spec" / full, place, scale * value, seconds)
            if (cheap, place) != drop:
                spread_step(run / "spec" / cheap, place, cheap_gain * scale * value + 1e-3 * cheap_shift_uv,
                            cheap_seconds)


def write_spread_cases():
    for name in ("spread_run", "spread_far", "spread_slow", "spread_missing", "spread_sigma"):
        shutil.rmtree(HERE / name, ignore_errors=True)
    write_spread_run("spread_run")
    write_spread_run("spread_far", cheap_shift_uv=2.5)
    write_spread_run("spread_slow", cheap_seconds=30.0)
    write_spread_run("spread_missing", drop=("detector_spread", "ff_hot"))
    # Offsets of a few uV, where a 5 % larger spread stays inside the resolution
    write_spread_run("spread_sigma", cheap_shift_uv=0.0, size=0.02, cheap_gain=1.05)
    # One seed of the comparator off by 3 uV, the rest as in spread_run
    far = HERE / "spread_run_one" / "spreads" / "spec" / "comparator_spread"
    shutil.rmtree(HERE / "spread_run_one", ignore_errors=True)
    shutil.copytree(HERE / "spread_run", HERE / "spread_run_one")
    spread_step(far, "tt_sample_4", SPREAD_OFFSETS[3] + 3e-3, 20.0)


# ------------------------------------------------------------------------------
# Run folder of the crossings
# ------------------------------------------------------------------------------
# Chain points: code, error, ratio and settling
CROSSINGS_CHAIN = {
    "ff_hot_low_supply x=-0.5": (774, 6, 773.912, 0.0312),
    "ff_hot_low_supply x=0.0": (515, 3, 514.870, 0.0441),
    "ff_hot_low_supply x=0.5": (264, 8, 263.950, 0.0712),
    "ss_cold_passives_low x=-0.5": (770, 2, 769.804, 0.2831),
    "ss_cold_passives_low x=0.0": (512, 0, 512.410, 0.2650),
    "ss_cold_passives_low x=0.5": (257, 1, 257.220, 0.2544),
}
CROSSINGS_BLOCKS = {"cv_phase_margin": ("cv_loop", "deg", {"ff_hot_low_supply": 61.19, "ss_cold_passives_low": 64.23}),
                    "detector_offset": ("detector", "mV", {"ff_hot_low_supply": 2.837, "ss_cold_passives_low": 0.943})}


def cells_file(folder, bench, cells, extracted):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* The cells of bench {bench}"]
    for cell in cells + ["sky130_fd_sc_hd__inv_1"]:
        if cell in extracted:
            lines.append(f"* {cell}, extracted by the project")
        lines += [f"* {cell}", f".subckt {cell} a b", "r1 a b 1k", ".ends"]
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")


def write_crossings_run(name, chain=CROSSINGS_CHAIN, drop_row=None, drop_cells=None, chain_extracted=("cv",)):
    run = HERE / name
    shutil.rmtree(run, ignore_errors=True)
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                                           "|---|---|---|---|---|---|---|---|\n")
    rows = ["row,where,value,unit,netlist"]
    for row, (bench, unit, values) in CROSSINGS_BLOCKS.items():
        for corner, value in values.items():
            rows.append(f"{row},{corner},{value},{unit},{'layout' if bench == 'cv_loop' else 'schematic'}")
            cells_file(run / "spec" / bench / corner, bench, ["cv"] if bench == "cv_loop" else ["detector"], {"cv"})
    for where, (code, error, ratio, settle) in chain.items():
        for row, value, unit in (("transfer_error", error, "LSB"), ("settling", settle, "LSB"),
                                 ("chain_code", code, ""), ("chain_ratio", ratio, "LSB")):
            if (row, where) != drop_row:
                rows.append(f"{row},{where},{value},{unit},schematic")
        folder = run / "spec" / "chain" / where.replace(" x=", "_x_")
        if where != drop_cells:
            cells_file(folder, "chain", ["cv", "bias", "detector", "refhold", "sar_dac", "comparator"], chain_extracted)
    (run / "spec" / "values.csv").write_text("\n".join(rows) + "\n")


def write_crossings_cases():
    write_crossings_run("crossings_run")
    write_crossings_run("crossings_schematic", chain_extracted=())
    write_crossings_run("crossings_no_settling", drop_row=("settling", "ss_cold_passives_low x=0.0"))
    write_crossings_run("crossings_no_cells", drop_cells="ff_hot_low_supply x=-0.5")
    write_crossings_run("crossings_garbled", chain=dict(CROSSINGS_CHAIN, **{
        "ff_hot_low_supply x=0.0": (515, "3#", 514.870, 0.0441)}))


def main():
    note = "synthetic chain run written by tests/cases/make_cases.py"
    write_ascii(HERE / "known_code.raw", note, waveforms([257], [320e-6]))
    write_ascii(HERE / "swapped.raw", note, waveforms([767], [320e-6]))
    write_ascii(HERE / "late_settle.raw", note, waveforms([300, 257], [320e-6, 640e-6], pd_rise=650e-6, stop=655e-6))
    write_ascii(HERE / "early_settle.raw", note, waveforms([257, 300], [320e-6, 640e-6], pd_rise=650e-6, stop=655e-6))
    write_binary(HERE / "known_code_binary.raw", note, waveforms([257], [320e-6]))
    write_ascii(HERE / "ratio_low.raw", note, waveforms([769], [320e-6], sampled=0.3, held=0.4))

    without_top = [name for name in NAMES if name != "v(xdut.tops_t)"]
    write_ascii(HERE / "no_top_plate.raw", note, waveforms([257], [320e-6]), without_top)

    # Settling: the larger change in the other phase, no saved track drive, no hold
    write_ascii(HERE / "settle_release.raw", note, waveforms([257], [320e-6], settle=(-0.04, 0.12)))
    without_track = [name for name in NAMES if name != "v(xdut.trk_t)"]
    write_ascii(HERE / "no_track.raw", note, waveforms([257], [320e-6]), without_track)
    write_ascii(HERE / "no_hold.raw", note, waveforms([257], [320e-6], hold_falls=False))

    whole = (HERE / "known_code_binary.raw").read_bytes()
    (HERE / "truncated.raw").write_bytes(whole[: len(whole) - 1000])

    write_accuracy_cases()
    write_fold_cases()
    write_runtime_cases()
    write_spread_cases()
    write_crossings_cases()

    text = (HERE / "known_code.raw").read_text().splitlines()
    middle = len(text) // 2
    text[middle] = text[middle].replace("e", "#", 1)
    (HERE / "garbled.raw").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
