# ==============================================================================
# accuracy.py    Chain deck against its tight reference deck
# ==============================================================================

import argparse
import csv
import datetime
import math
import sys
from dataclasses import dataclass
from pathlib import Path

# Acceptance of the chain deck against the reference at each point
RATIO_LSB = 0.05
VALID_NS = 5.0
SETTLE_LSB = 0.01

BENCHES = ("chain", "chain_tight")
FIGURES = {"code": "code", "valid": "valid_us", "ratio": "ratio_lsb",
           "settle": "settle_lsb", "settle_hold": "settle_hold_lsb", "settle_release": "settle_release_lsb"}
ENDS = ("high", "low")


class AccuracyError(ValueError):
    pass


@dataclass
class Point:
    where: str
    fast: dict
    tight: dict

    @property
    def ratio_difference(self):
        return self.fast["ratio"] - self.tight["ratio"]

    @property
    def valid_difference_ns(self):
        return 1e3 * (self.fast["valid"] - self.tight["valid"])

    @property
    def accepted(self):
        return (self.fast["code"] == self.tight["code"]
                and abs(self.valid_difference_ns) <= VALID_NS
                and abs(self.ratio_difference) <= RATIO_LSB)


@dataclass
class Settling:
    where: str
    fast: dict
    tight: dict

    @property
    def hold_difference(self):
        return self.fast["settle_hold"] - self.tight["settle_hold"]

    @property
    def release_difference(self):
        return self.fast["settle_release"] - self.tight["settle_release"]

    @property
    def accepted(self):
        # Both phases are held, so the larger of the two agrees as well
        return (abs(self.hold_difference) <= SETTLE_LSB
                and abs(self.release_difference) <= SETTLE_LSB
                and abs(self.fast["settle"] - self.tight["settle"]) <= SETTLE_LSB)


def read_table(path, names):
    """Values of the named rows by point and row, from the spec/values.csv of a run."""
    path = Path(path)
    if not path.is_file():
        raise AccuracyError(f"{path}: no such table")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise AccuracyError(f"{path}: empty table")

    found = {}
    for row in rows:
        if row.get("row") not in names:
            continue
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise AccuracyError(f"{path}: {row['row']} at {row.get('where')} has no number: {row.get('value')!r}") from None
        if not math.isfinite(value):
            raise AccuracyError(f"{path}: {row['row']} at {row['where']} is {value}")
        found.setdefault(row["where"], {})[row["row"]] = value
    if not found:
        raise AccuracyError(f"{path}: none of the comparison's rows is in the table")
    return found


def read_values(path):
    """Figures of both decks by point, from the spec/values.csv of a run."""
    wanted = {f"{bench}_{short}_{end}": (bench, short)
              for bench in BENCHES for short in FIGURES for end in ENDS}
    found = {}
    for where, values in read_table(path, wanted).items():
        point = found.setdefault(where, {bench: {} for bench in BENCHES})
        for name, value in values.items():
            bench, short = wanted[name]
            point[bench][short] = value
    return found


def _complete(found):
    for where, decks in sorted(found.items()):
        for bench in BENCHES:
            missing = sorted(set(FIGURES) - set(decks[bench]))
            if missing:
                raise AccuracyError(f"{where}: {bench} has no {', '.join(missing)}")
        yield where, decks["chain"], decks["chain_tight"]


def points(found):
    """Every point with all figures of both decks; a point that lacks one fails."""
    return [Point(*point) for point in _complete(found)]


def settlings(found):
    """The settling figures of both decks at every point; a point that lacks one fails."""
    return [Settling(*point) for point in _complete(found)]


def table(found_points, fast="chain", tight="tight"):
    names = f"{fast} / {tight}"
    lines = [
        f"| Point | Code, {names} | VALID, {names} (us) | Ratio, {names} (LSB) | Ratio difference (LSB) | Accepted |",
        "|---|---|---|---|---|---|",
    ]
    for point in found_points:
        lines.append(
            f"| {point.where} | {point.fast['code']:.0f} / {point.tight['code']:.0f} "
            f"| {point.fast['valid']:.3f} / {point.tight['valid']:.3f} "
            f"| {point.fast['ratio']:.3f} / {point.tight['ratio']:.3f} "
            f"| {point.ratio_difference:+.3f} | {'yes' if point.accepted else 'no'} |")
    return "\n".join(lines)


def settling_table(found_settlings):
    lines = [
        "| Point | Settling, chain / tight (LSB) | Before the hold, chain / tight (LSB) | Difference (LSB) "
        "| Before the release, chain / tight (LSB) | Difference (LSB) | Accepted |",
        "|---|---|---|---|---|---|---|",
    ]
    for item in found_settlings:
        fast, tight = item.fast, item.tight
        lines.append(
            f"| {item.where} | {fast['settle']:.4f} / {tight['settle']:.4f} "
            f"| {fast['settle_hold']:+.4f} / {tight['settle_hold']:+.4f} | {item.hold_difference:+.4f} "
            f"| {fast['settle_release']:+.4f} / {tight['settle_release']:+.4f} | {item.release_difference:+.4f} "
            f"| {'yes' if item.accepted else 'no'} |")
    return "\n".join(lines)


def document(found_points, found_settlings, verdict, run):
    accepted = all(item.accepted for item in found_points + found_settlings)
    lines = [
        "# Chain deck against its tight reference",
        "",
        "This file is generated by `make accuracy` (orodic/accuracy.py) from",
        f"`signoff run accuracy/accuracy.toml` of {datetime.date.today().isoformat()}, {run},",
        f"whose last line was `{verdict}`. Both decks simulate the same circuit and",
        "bench, with every analog block as transistors, the C/V converter from its",
        "extracted layout and the other blocks from their schematics. Only the",
        "simulator settings differ, and the decks state them: the chain deck's",
        "are in benches/chain_settings.spice and the reference's in",
        "benches/chain_tight.sp.",
        "",
        "The chain deck is accepted at a point when it gives the same first code,",
        f"its VALID within {VALID_NS:g} ns of the reference's, and the code-equivalent",
        "ratio 1024·(VDET − VCM)/(VREF − VCM) within",
        f"{RATIO_LSB:g} LSB of the reference's, with VDET read 1 ns before the top-plate",
        "release and VREF 1 ns before the last comparator strobe.",
        "",
        table(found_points),
        "",
        "The settling figure is the larger change of VDET − VCM over the last probe",
        "period before the hold and before the top-plate release, each read 1 ns",
        "before its edge and one probe period earlier, in LSB of (VREF − VCM)/1024",
        "at the last decision. It is finer than the deck's tolerance on VDET, so",
        f"each phase's change must agree with the reference's within {SETTLE_LSB:g} LSB,",
        "and the settling figure with it.",
        "",
        settling_table(found_settlings),
        "",
        f"The chain deck is {'accepted at every point' if accepted else 'not accepted at every point'}.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orodic.accuracy")
    parser.add_argument("values", help="spec/values.csv of the accuracy run")
    parser.add_argument("output", help="Markdown file to write")
    parser.add_argument("--verdict", default="unknown", help="last line of the run")
    parser.add_argument("--run", default="on this tree", help="what was run, for the record")
    options = parser.parse_args(argv)

    try:
        found = read_values(options.values)
        found_points, found_settlings = points(found), settlings(found)
    except AccuracyError as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(document(found_points, found_settlings, options.verdict, options.run))
    print(table(found_points))
    print()
    print(settling_table(found_settlings))
    return 0 if all(item.accepted for item in found_points + found_settlings) else 1


if __name__ == "__main__":
    sys.exit(main())
