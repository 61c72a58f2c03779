#!/usr/bin/env python3
# ============================================================================
# run_straps.py    Known-answer tests of the strap resistance solver
# ============================================================================
#
# $PYTHON_EXE tests/run_straps.py

import subprocess
import sys
import tempfile
from pathlib import Path

from caselist import compare, figures_in, tally

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOLVER = ROOT / "layout" / "strap_resistance.py"
LAYERS = {"m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
          "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
          "tv1": (125, 0), "tm1": (126, 0)}


# A case holds its drawing as 'rect LAYER X1 Y1 X2 Y2' lines, its strap
# description, and its expectations as '# expect NAME VALUE TOLERANCE' or
# '# expect-fail'. A case with 'gds none' gives the solver no GDS file.
def split_case(path):
    rects, straps, expect, fail, gds = [], [], {}, False, True
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "#":
            if len(words) == 5 and words[1] == "expect":
                expect[words[2]] = (float(words[3]), float(words[4]))
            elif len(words) == 2 and words[1] == "expect-fail":
                fail = True
        elif words[0] == "rect":
            rects.append((words[1], [float(word) for word in words[2:6]]))
        elif words == ["gds", "none"]:
            gds = False
        else:
            straps.append(line)
    return rects, straps, expect, fail, gds


def write_gds(rects, path):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, (x1, y1, x2, y2) in rects:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))


def check(path):
    rects, straps, expect, fail, with_gds = split_case(path)
    if not (expect or fail):
        return ["no expectation in the case"]
    with tempfile.TemporaryDirectory() as folder:
        gds = Path(folder) / "case.gds"
        description = Path(folder) / "case.straps"
        if with_gds:
            write_gds(rects, gds)
        description.write_text("\n".join(straps) + "\n")
        result = subprocess.run([sys.executable, str(SOLVER), str(gds), str(description)],
                                capture_output=True, text=True, timeout=300)
    figures = figures_in(result.stdout)
    if fail:
        if result.returncode == 0 or figures:
            return [f"expected a failure, got {figures}"]
        return []
    problems = []
    if result.returncode != 0:
        problems.append(f"solver failed: {result.stderr.strip()}")
    problems += compare(figures, expect)
    return problems


def main():
    cases = sorted(CASES.glob("straps_*.txt"))
    if not cases:
        print("no strap test cases found")
        print("0 passed, 1 failed")
        return 1
    return tally((case.name, check(case)) for case in cases)


if __name__ == "__main__":
    sys.exit(main())
