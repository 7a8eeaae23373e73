# ==============================================================================
# fold.py    Extracted MOSFET fingers folded into one device each
# ==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
PARAMETER = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")

# Summed over the fingers, the drain's and source's own side kept apart
SUMMED = ("ad", "as", "pd", "ps")
OTHER_SIDE = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

HEADER = "* Folded by orodic/fold.py from {source}: {before} MOSFETs as {after}"
COUNTS = re.compile(r"^\* Folded by orodic/fold\.py from \S+: (\d+) MOSFETs as (\d+)$")


class FoldError(ValueError):
    pass


@dataclass
class Finger:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: dict

    @property
    def inert(self):
        return self.drain == self.gate == self.source == self.bulk


@dataclass
class Device:
    """Fingers that share nets, model, length and finger width."""
    first: Finger
    fingers: list = field(default_factory=list)

    def add(self, finger):
        self.fingers.append(finger)

    def line(self):
        first = self.first
        width = 0.0
        sums = dict.fromkeys(SUMMED, 0.0)
        for finger in self.fingers:
            width += number(finger, "w")
            swapped = finger.drain != first.drain
            for key in SUMMED:
                # A finger turned round puts its drain side on the device's source
                side = OTHER_SIDE[key] if swapped else key
                sums[key] += number(finger, side) if side in finger.parameters else 0.0
        words = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
        for key, value in first.parameters.items():
            if key == "w":
                words.append(f"w={width:.6g}")
            elif key in SUMMED:
                words.append(f"{key}={sums[key]:.6g}")
            else:
                words.append(f"{key}={value}")
        for key in SUMMED:
            if key not in first.parameters and sums[key]:
                words.append(f"{key}={sums[key]:.6g}")
        if len(self.fingers) > 1:
            words.append(f"nf={len(self.fingers)}")
        return " ".join(words)


def number(finger, key):
    value = finger.parameters.get(key)
    if value is None or not NUMBER.match(value):
        raise FoldError(f"{finger.name}: {key} is {value!r}, not a number")
    return float(value)


def parse_mosfet(words):
    if len(words) < 6:
        raise FoldError(f"{words[0]}: a MOSFET needs four nets and a model")
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        match = PARAMETER.match(word)
        if not match:
            raise FoldError(f"{name}: cannot read {word!r}")
        parameters[match.group(1).lower()] = match.group(2)
    finger = Finger(name, drain, gate, source, bulk, model, parameters)
    if "nf" in parameters or "m" in parameters or "mult" in parameters:
        raise FoldError(f"{name}: already folded or multiplied")
    number(finger, "w")
    number(finger, "l")
    return finger


def key_of(finger):
    fixed = tuple(sorted((key, value) for key, value in finger.parameters.items()
                         if key not in SUMMED and key != "w"))
    return (frozenset((finger.drain, finger.source)), finger.gate, finger.bulk,
            finger.model, finger.parameters["w"], fixed)


def joined_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise FoldError("continuation line before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def fold(text):
    """The netlist with parallel fingers folded and dummies with every terminal on one net dropped.

    Returns the new text and the MOSFET counts before and after.
    """
    lines = joined_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise FoldError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise FoldError("no .ends in the netlist")

    output = []
    devices = {}
    before = 0
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            output.append(line)
            continue
        letter = words[0][0].upper()
        if letter == "X" and len(words) >= 6 and MOSFET.match(words[5]):
            finger = parse_mosfet(words)
            before += 1
            # A shorted dummy over another bulk net keeps its junctions and
            # gate capacitance, which can hold a whole shared diffusion
            if finger.inert:
                continue
            key = key_of(finger)
            if key not in devices:
                devices[key] = Device(finger)
                output.append(devices[key])
            devices[key].add(finger)
        elif letter in "XCR":
            output.append(line)
        else:
            raise FoldError(f"cannot read {line!r}")

    text = "\n".join(item.line() if isinstance(item, Device) else item for item in output)
    return text + "\n", before, len(devices)


def counts(netlist):
    """MOSFETs before and after the fold, from a folded netlist's first line."""
    path = Path(netlist)
    if not path.is_file():
        raise FoldError(f"{path}: no folded netlist")
    lines = path.read_text().splitlines()
    match = COUNTS.match(lines[0]) if lines else None
    if not match:
        raise FoldError(f"{path}: first line does not give the fold's counts")
    return int(match.group(1)), int(match.group(2))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orodic.fold")
    parser.add_argument("netlist", help="netlist written by signoff extract")
    parser.add_argument("output", help="folded netlist to write")
    options = parser.parse_args(argv)

    source = Path(options.netlist)
    try:
        if not source.is_file():
            raise FoldError(f"{source}: no such netlist")
        text, before, after = fold(source.read_text())
    except FoldError as error:
        print(f"fold: {error}", file=sys.stderr)
        return 1

    header = HEADER.format(source=source, before=before, after=after) + "\n"
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(header + text)
    print(f"{source}: {before} MOSFETs folded to {after} in {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
