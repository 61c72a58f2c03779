#!/usr/bin/env python3
# ============================================================================
# noise_contributors.py    Largest noise contributors from .noise
# ============================================================================

import os
import re
import sys
from pathlib import Path

# Sub-sources that the kit models report beside each device's total
PARTS = ("flicker", "ibd", "ibs", "idid", "ididedge", "igd", "igig", "igs",
         "rbulk", "rdrain", "rgate", "rjund", "rjuns", "rsource", "rwell",
         "thermal", "body")
SHOWN = 6


def read_raw(path):
    text = path.read_text()
    count = int(re.search(r"^No\. Variables:\s*(\d+)", text, re.M).group(1))
    points = int(re.search(r"^No\. Points:\s*(\d+)", text, re.M).group(1))
    header, values = text.split("\nVariables:")[1].split("\nValues:")
    names = [line.split()[1] for line in header.strip().splitlines() if len(line.split()) >= 3]
    numbers = values.split()
    if len(names) != count or len(numbers) != points * (count + 1):
        raise ValueError(f"{path}: {len(names)} names and {len(numbers)} values for {count} x {points}")
    rows = []
    for point in range(points):
        start = point * (count + 1) + 1
        rows.append(dict(zip(names, map(float, numbers[start:start + count]))))
    return rows


def device(name):
    body = name[len("onoise_"):]
    if any(body.endswith("_" + part) for part in PARTS):
        return None
    return re.sub(r"^n\.|\.n?sg13_lv_[np]mos$|\.nr1$", "", body).replace(".", "_")


def shares(row):
    total = row["onoise_spectrum"] ** 2
    result = {}
    for name, value in row.items():
        if name.startswith("onoise_") and name != "onoise_spectrum":
            key = device(name)
            if key:
                result[key] = result.get(key, 0.0) + 100.0 * value * value / total
    return sorted(result.items(), key=lambda item: -item[1])


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    rows = read_raw(folder / "noise.raw")
    for target, label in ((1.0e9, "1g"), (2.5e9, "2g5")):
        row = min(rows, key=lambda r: abs(r["frequency"] - target))
        if abs(row["frequency"] - target) > 1e6:
            raise ValueError(f"no point at {target:g} Hz")
        for key, share in shares(row)[:SHOWN]:
            print(f"share_{label}_{key}_pct = {share:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
