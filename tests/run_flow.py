#!/usr/bin/env python3
# ============================================================================
# run_flow.py    Known-answer tests of the flow report reader
# ============================================================================

import subprocess
import sys
import tempfile
from pathlib import Path

from caselist import compare, figures_in, tally

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
READER = ROOT / "flow" / "figures.py"


# A case holds its expectations and then each report under '=== NAME'
def split_case(path):
    expect, fail, files, current = {}, False, {}, None
    for line in path.read_text().splitlines():
        if line.startswith("=== "):
            current = line[4:].strip()
            files[current] = []
        elif current is not None:
            files[current].append(line)
        elif line.startswith("expect-fail"):
            fail = True
        elif line.startswith("expect "):
            _, name, value, tolerance = line.split()
            expect[name] = (float(value), float(tolerance))
    return expect, fail, files


def check(path):
    expect, fail, files = split_case(path)
    if not (expect or fail):
        return ["no expectation in the file"]
    with tempfile.TemporaryDirectory() as folder:
        for name, lines in files.items():
            (Path(folder) / name).write_text("".join(line + "\n" for line in lines))
        result = subprocess.run([sys.executable, str(READER), "--reports", folder,
                                 "--logs", folder, "--results", folder],
                                capture_output=True, text=True)
    figures = figures_in(result.stdout)
    if fail:
        if result.returncode == 0 or figures:
            return [f"expected a failure, got exit {result.returncode} and {figures}"]
        return []
    problems = [] if result.returncode == 0 else [f"exit code {result.returncode}: {result.stderr.strip()}"]
    return problems + compare(figures, expect)


def main():
    cases = sorted(CASES.glob("flow_*.txt"))
    if not cases:
        print("no flow report test cases found")
        print("0 passed, 1 failed")
        return 1
    return tally((path.name, check(path)) for path in cases)


if __name__ == "__main__":
    sys.exit(main())
