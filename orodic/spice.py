# ==============================================================================
# spice.py    Block decks run inside a command bench
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Cells whose netlists come from $SIGNOFF_NETLIST, never from the deck
LIBRARY = ("bias", "cv", "detector", "refhold", "sar_dac", "comparator")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SIMULATOR_ERROR = re.compile(r"^\s*(error|fatal error)\s*:|simulation\(s\) aborted", re.IGNORECASE)
NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SpiceError(Exception):
    pass


def _include_target(line, deck_folder):
    path = line.split(None, 1)[1].strip().strip("'\"")
    for base in (deck_folder, ROOT):
        candidate = (base / path).resolve()
        if candidate.exists():
            return candidate
    raise SpiceError(f"included file not found: {path}")


def _inline(path, root, root_text):
    """Project files are inlined with $ROOT given; kit files stay included."""
    if not path.is_relative_to(root):
        return f".include {path}"
    text = path.read_text().replace("$ROOT", root_text)
    return f"* from {path.relative_to(root)}\n{text}\n"


def prepare(deck, header, netlist, root=ROOT, root_text=None):
    """The deck with the run's models and cells in place of its own.

    The deck's .lib lines and its includes of library cells are dropped;
    every other include is inlined with $ROOT given, as root_text where
    that is set.
    """
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    if not lines:
        raise SpiceError(f"{deck}: empty deck")

    body = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        word = line.split(None, 1)[0].lower() if line.strip() else ""
        if word == ".lib":
            continue
        if word == ".include":
            target = _include_target(line, deck.parent)
            if target.parent == root / "cells" and target.stem in LIBRARY:
                continue
            body.append(_inline(target, root, root_text or str(root)))
            continue
        body.append(line)
    return "\n".join(body) + "\n"


def figures(text):
    """Every 'name = number' line; the last value of a name wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and NUMBER.match(match.group(2)):
            found[match.group(1)] = float(match.group(2))
    return found


def require(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{source}: no figure {', '.join(missing)}")
    return {name: found[name] for name in names}


def start(deck, header, netlist, folder):
    """Starts ngspice on the prepared deck in its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    # ngspice lowers the case of a d_cosim path, so $ROOT is given relative to
    # the run folder, which sits below the project's root.
    root_text = os.path.relpath(ROOT, folder.resolve())
    if root_text != root_text.lower():
        raise SpiceError(f"{folder}: the path to the project, {root_text}, would lose its case in ngspice")
    run = folder / "run.sp"
    run.write_text(prepare(deck, header, netlist, root_text=root_text))
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", str(run)], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT)
    process.log = log
    return process


def finish(process, folder):
    status = process.wait()
    process.log.close()
    text = (Path(folder) / "run.log").read_text(errors="replace")
    if status != 0:
        raise SpiceError(f"{folder}: ngspice exited with {status}")
    for line in text.splitlines():
        if SIMULATOR_ERROR.search(line):
            raise SpiceError(f"{folder}: {line.strip()}")
    return text


def run(deck, header, netlist, folder):
    return finish(start(deck, header, netlist, folder), folder)
