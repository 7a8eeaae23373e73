# ==============================================================================
# model_records.py    Long records on the model, outside CI
# ==============================================================================

import argparse
import json
import os
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import model, spice
from .model_bench import block_parameters

CLOCK_NS = 625.0
PD_FALL_NS = 19000.0  # in the period permitted for the peak at 20 us
EDGES = 16
DRAWS = 1000
SEED = 20261223
POSITIONS = (0.5, -0.5)


def _run_all(vvp, jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: model.run(vvp, job[0], job[1], **job[2]), jobs))


def pd_release(vvp, params, workers):
    """Error against the clock period in which PD falls.

    Period 0 is the permitted one. Period k falls k clocks earlier, so frame
    count 0 lands k clocks before a probe peak.
    """
    jobs = [(x, params, {"pd_fall_ns": PD_FALL_NS - k*CLOCK_NS})
            for k in range(EDGES) for x in POSITIONS]
    results = iter(_run_all(vvp, jobs, workers))
    rows = []
    for k in range(EDGES):
        row = {"period": k}
        for x in POSITIONS:
            result = next(results)
            row[x] = result["code"] - model.ideal_code(x)
        rows.append(row)
    return rows


def mismatch(vvp, params, sigma, workers):
    """Transfer error over DRAWS draws of the block offsets.

    Each block's offset is drawn from a normal law with the sigma of its own
    bench, about its nominal value. The hold's and the comparator's draws
    shift both of their levels alike.
    """
    generator = numpy.random.default_rng(SEED)
    jobs = []
    for _ in range(DRAWS):
        draw = dict(params)
        detector = generator.normal(0.0, sigma["detector"])
        hold = generator.normal(0.0, sigma["hold"])
        comparator = generator.normal(0.0, sigma["comparator"])
        draw["det_offset_mv"] += detector
        draw["hold_low_mv"] += hold
        draw["hold_high_mv"] += hold
        draw["cmp_zero_mv"] += comparator
        draw["cmp_full_mv"] += comparator
        for x in POSITIONS:
            jobs.append((x, draw, {}))
    results = _run_all(vvp, jobs, workers)
    errors = {x: [] for x in POSITIONS}
    for job, result in zip(jobs, results):
        errors[job[0]].append(result["code"] - model.ideal_code(job[0]))
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orodic.model_records")
    parser.add_argument("--sigma", required=True,
                        help="JSON file of the offset sigmas in mV: detector, hold, comparator")
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        sigma = json.loads(Path(options.sigma).read_text())
        for name in ("detector", "hold", "comparator"):
            if not isinstance(sigma.get(name), (int, float)):
                raise model.ModelError(f"{options.sigma}: no sigma of {name}")
        params = block_parameters(header, netlist, folder)
        vvp = model.compile_model(folder / "model")
        release = pd_release(vvp, params, options.jobs)
        errors = mismatch(vvp, params, sigma, options.jobs)
        lines = ["draw," + ",".join(f"error_{x:+.1f}" for x in POSITIONS)]
        for draw in range(DRAWS):
            lines.append(f"{draw}," + ",".join(f"{errors[x][draw]:.0f}" for x in POSITIONS))
        (folder / "mismatch.csv").write_text("\n".join(lines) + "\n")
    except (KeyError, ValueError, model.ModelError, spice.SpiceError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    for row in release:
        for x in POSITIONS:
            side = "p" if x > 0 else "m"
            print(f"pd_period_{row['period']:02d}_{side}05_lsb = {row[x]:.4f}")
    for x in POSITIONS:
        side = "p" if x > 0 else "m"
        values = errors[x]
        print(f"mismatch_{side}05_sigma_lsb = {statistics.pstdev(values):.4f}")
        print(f"mismatch_{side}05_mean_lsb = {statistics.fmean(values):.4f}")
        print(f"mismatch_{side}05_min_lsb = {min(values):.4f}")
        print(f"mismatch_{side}05_max_lsb = {max(values):.4f}")
    print(f"mismatch_draws = {DRAWS}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
