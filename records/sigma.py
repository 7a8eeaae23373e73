#!/usr/bin/env python3
# ==============================================================================
# sigma.py    Offset sigmas from the sign-off run's table
# ==============================================================================

import csv
import json
import sys
from pathlib import Path

ROWS = {
    "detector": "detector_offset_spread",
    "hold": "hold_offset_spread",
    "comparator": "comparator_offset_spread",
}


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: sigma.py VALUES_CSV OUTPUT_JSON")
    values_path, output = Path(sys.argv[1]), Path(sys.argv[2])
    if not values_path.is_file():
        raise SystemExit(f"sigma: {values_path} is missing; run make signoff first")
    with open(values_path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    sigma = {}
    for block, row in ROWS.items():
        values = [line for line in rows if line["row"] == row]
        if len(values) != 1:
            raise SystemExit(f"sigma: {values_path} has no single value of row {row}")
        sigma[block] = abs(float(values[0]["value"]))
    output.write_text(json.dumps(sigma, indent=2) + "\n")
    print(json.dumps(sigma))


if __name__ == "__main__":
    main()
