# ==============================================================================
# chain.py    Figures of the chain bench from its raw file
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

from . import codes, frame
from .raw import RawError, read


def figures(raw_path, x, limit):
    plot = read(raw_path)[-1]
    found = codes.conversions(plot)
    if not found:
        raise RawError(f"{raw_path}: no code in the run")
    release = codes.release_time(plot)
    first = found[0]
    result = {
        "code": first.code,
        "error_lsb": first.code - codes.ideal_code(x),
        "supply_ua": 1e6 * codes.mean_current(plot, ["vdda", "vddd"], release, first.time),
    }
    ratio, _, _ = codes.code_ratio(plot)
    result["ratio_lsb"] = ratio
    settling = codes.settling(plot)
    result["settle_lsb"] = settling.worst_lsb
    result["settle_hold_lsb"] = settling.hold_lsb
    result["settle_release_lsb"] = settling.release_lsb
    result["valid_us"] = 1e6 * (first.time - release)
    settled = codes.first_within(found, x, limit)
    if settled is not None:
        result["wake_us"] = 1e6 * (settled.time - release)
    return result


def _environment(name):
    value = os.environ.get(name)
    if value is None:
        raise SystemExit(f"chain: {name} is not set and no option gives it")
    return float(value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orodic.chain")
    parser.add_argument("raw", nargs="?", help="raw file (default: $SIGNOFF_DIR/chain.raw)")
    parser.add_argument("--x", type=float, help="measurand (default: $SIGNOFF_X)")
    parser.add_argument("--limit", type=float, help="transfer limit in LSB (default: $SIGNOFF_TRANSFER_LIMIT_LSB)")
    options = parser.parse_args(argv)

    raw_path = options.raw or Path(os.environ.get("SIGNOFF_DIR", ".")) / "chain.raw"
    x = options.x if options.x is not None else _environment("SIGNOFF_X")
    limit = options.limit if options.limit is not None else _environment("SIGNOFF_TRANSFER_LIMIT_LSB")

    try:
        result = figures(raw_path, x, limit)
    except (OSError, RawError, frame.FrameError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if "wake_us" not in result:
        print("chain: no code within the transfer limit, so wake_us is not given", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
