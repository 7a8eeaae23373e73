# ==============================================================================
# flow.py    Figures of the OpenROAD flow of orodic_ctrl
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "sky130hd/orodic_ctrl/base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
def _text(path):
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace")


def sections(text):
    found = {}
    title = None
    for line in text.splitlines():
        if line.startswith("== "):
            title = line[3:].strip()
            if title in found:
                raise FlowError(f"section '{title}' appears twice")
            found[title] = []
        elif title is not None:
            found[title].append(line)
    return found


def _section(found, title):
    if title not in found:
        raise FlowError(f"section '{title}' not found")
    return found[title]


def _one(lines, pattern, title):
    expression = re.compile(pattern)
    matches = [expression.fullmatch(line.strip()) for line in lines]
    matches = [match for match in matches if match]
    if len(matches) != 1:
        raise FlowError(f"section '{title}': {len(matches)} lines match '{pattern}'")
    return matches[0]


NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def slack(found, check, corner):
    title = f"{check} {corner}"
    kind = "max" if check == "setup" else "min"
    match = _one(_section(found, title), rf"worst slack {kind} {NUMBER}", title)
    return float(match.group(1))


def count(found, title, name):
    return int(_one(_section(found, title), rf"{name} (\d+)", title).group(1))


def power_w(found, corner):
    titles = [title for title in found if title.startswith(f"power {corner} ")]
    if len(titles) != 1:
        raise FlowError(f"{len(titles)} power sections for corner {corner}")
    title = titles[0]
    total = _one(found[title], rf"Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+.*", title)
    return float(total.group(4))


def route_violations(path, log):
    # The router writes one 'violation type' line for each violation that is
    # left, and an empty file when none is, so its log must agree.
    listed = sum(1 for line in _text(path).splitlines() if line.strip().startswith("violation type:"))
    counts = re.findall(r"Number of violations = (\d+)", _text(log))
    if not counts:
        raise FlowError(f"{log}: no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"{log}: {counts[-1]} violations, but {path} lists {listed}")
    return listed


def drc_violations(path):
    try:
        database = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"{path}: {error}") from error
    items = database.getroot().find("items")
    if items is None:
        raise FlowError(f"{path}: no items")
    return len(items.findall("item"))


def figures(work):
    work = Path(work)
    reports = work / "reports" / DESIGN
    found = sections(_text(reports / "6_orodic.rpt"))

    result = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = slack(found, check, corner)
        result[f"{check}_slack_ns"] = min(result[f"{check}_slack_{corner}_ns"] for corner in CORNERS)

    logs = work / "logs" / DESIGN
    result["route_violations"] = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    result["antenna_violations"] = count(found, "antennas", "antenna_nets")
    result["drc_violations"] = drc_violations(work / "drc" / "6_drc.lyrdb")
    result["violations"] = result["route_violations"] + result["antenna_violations"] + result["drc_violations"]

    result["cells"] = count(found, "cells", "cells")
    result["controller_power_uw"] = 1e6 * max(power_w(found, corner) for corner in CORNERS)
    return result


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def run(work):
    log = work / "flow.log"
    work.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as output:
        process = subprocess.run(
            [str(ROOT / "flow" / "run.sh"), str(work)],
            cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
        )
    if process.returncode != 0:
        raise FlowError(f"flow failed with exit code {process.returncode}, see {log}")


def _default_work():
    run_folder = os.environ.get("SIGNOFF_DIR")
    if run_folder:
        return Path(run_folder) / "flow"
    return ROOT / "build" / "flow"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orodic.flow")
    parser.add_argument("--work", type=Path, help="flow work folder (default: $SIGNOFF_DIR/flow or build/flow)")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    options = parser.parse_args(argv)
    work = (options.work or _default_work()).resolve()

    try:
        if not options.reports_only:
            run(work)
        result = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    first = ["setup_slack_ns", "hold_slack_ns", "violations"]
    for name in first + [name for name in result if name not in first]:
        value = result[name]
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
