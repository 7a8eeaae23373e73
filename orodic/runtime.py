# ==============================================================================
# runtime.py    Run time of every simulation in a sign-off run
# ==============================================================================

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from orodic.fold import FoldError, counts

# A bench's run folder of signoff, spec/BENCH/WHERE: CORNER, CORNER_x_X, each
# with _sample_N for a seed
WHERE = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*?)(?:_x_(?P<x>-?[0-9.]+))?(?:_sample_(?P<sample>\d+))?$")


class TimingError(ValueError):
    pass


@dataclass
class Step:
    config: str
    group: str
    bench: str
    corner: str
    x: str
    sample: str
    kind: str
    seconds: float


def steps(folder, config=None):
    """Every logged step below a sign-off run's folder, timed from its command file to its log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TimingError(f"{folder}: no such run folder")
    config = config or folder.name
    found = []
    for command in sorted(folder.rglob("*.log.cmd")):
        log = command.with_name(command.name[: -len(".cmd")])
        if not log.is_file():
            raise TimingError(f"{command}: the step left no log")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise TimingError(f"{log}: older than its command file")
        parts = command.relative_to(folder).parts
        where = WHERE.match(parts[-2]) if len(parts) >= 4 and parts[-4] == "spec" else None
        if where:
            bench = parts[-3]
            group = "/".join(parts[:-3]) or "."
            corner, x, sample = where["corner"], where["x"] or "", where["sample"] or ""
        else:
            bench = parts[-2] if len(parts) >= 2 else "."
            group = "/".join(parts[:-2]) or "."
            corner, x, sample = "", "", ""
        found.append(Step(config, group, bench, corner, x, sample, log.name[: -len(".log")], seconds))
    if not found:
        raise TimingError(f"{folder}: no timed step")
    return found


def summary(found):
    """Minutes, runs and the longest run of each config, group, bench and corner, longest first."""
    table = defaultdict(lambda: {"minutes": 0.0, "runs": set(), "longest": 0.0})
    runs = defaultdict(float)
    for step in found:
        run = (step.config, step.group, step.bench, step.corner, step.x, step.sample)
        runs[run] += step.seconds
    for (config, group, bench, corner, x, sample), seconds in runs.items():
        entry = table[(config, group, bench, corner)]
        entry["minutes"] += seconds / 60.0
        entry["runs"].add((x, sample))
        entry["longest"] = max(entry["longest"], seconds / 60.0)
    rows = [(key, value["minutes"], len(value["runs"]), value["longest"]) for key, value in table.items()]
    return sorted(rows, key=lambda row: (-row[1], row[0]))


def markdown(rows):
    lines = ["| Configuration | Group | Bench | Corner | Runs | Minutes | Longest run (min) |",
             "|---|---|---|---|---|---|---|"]
    for (config, group, bench, corner), minutes, count, longest in rows:
        lines.append(f"| {config} | {group} | {bench} | {corner or '-'} | {count} | {minutes:.1f} | {longest:.2f} |")
    total = sum(row[1] for row in rows)
    lines.append(f"| all | | | | {sum(row[2] for row in rows)} | {total:.1f} | |")
    return "\n".join(lines)


def devices(netlists):
    """MOSFETs of each drawn block as Magic extracts them and as they are simulated."""
    lines = ["Every drawn block is simulated from its extraction folded by orodic/fold.py,",
             "which gives the following MOSFET counts.", "",
             "| Block | MOSFETs extracted | MOSFETs simulated |", "|---|---|---|"]
    for netlist in netlists:
        before, after = counts(netlist)
        lines.append(f"| {Path(netlist).stem} | {before} | {after} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orodic.runtime")
    parser.add_argument("folders", nargs="+", help="output folders of signoff run (build/signoff/NAME)")
    parser.add_argument("--folded", nargs="*", default=[], help="folded netlists of the drawn blocks")
    options = parser.parse_args(argv)
    try:
        found = [step for folder in options.folders for step in steps(folder)]
        blocks = devices(options.folded) if options.folded else ""
    except (TimingError, FoldError, OSError) as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    print(markdown(summary(found)))
    if blocks:
        print()
        print(blocks)
    return 0


if __name__ == "__main__":
    sys.exit(main())
