#!/usr/bin/env python3
# ============================================================================
# run_measures.py    Known-answer tests of the bench measurements
# ============================================================================

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from caselist import compare, figures_in, run_all

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# The wake cases have their own runner
PREFIXES = ("ac_", "noise_", "nc_", "stab_", "supply_", "startup_", "loop_")


def expectations(deck):
    expect, missing, fail, post = {}, [], False, None
    for line in deck.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "*":
            if words[1] == "expect" and len(words) == 5:
                expect[words[2]] = (float(words[3]), float(words[4]))
            elif words[1] == "expect-missing" and len(words) == 3:
                missing.append(words[2])
            elif words[1] == "expect-fail":
                fail = True
            elif words[1] == "post" and len(words) >= 3:
                post = words[2:]
    return expect, missing, fail, post


# A post script gets the run folder, the deck and the directive's own
# arguments, which are paths in the project.
def run(deck, folder, post):
    env = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=300)
    output = result.stdout
    broken = result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M)
    if post:
        command = [sys.executable, str(ROOT / post[0]), folder, str(deck)]
        command += [str(ROOT / word) for word in post[1:]]
        script = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)
        output += script.stdout
        broken = broken or script.returncode != 0
    figures = figures_in(output)
    return figures, bool(broken)


def check(deck):
    expect, missing, fail, post = expectations(deck)
    if not (expect or missing or fail):
        return ["no expectation in the file"]
    with tempfile.TemporaryDirectory() as folder:
        figures, broken = run(deck, folder, post)
    problems = []
    if fail:
        if not broken and figures:
            problems.append(f"expected a failure, got {figures}")
        return problems
    if broken:
        problems.append("ngspice reported an error")
    problems += compare(figures, expect)
    for name in missing:
        if name in figures:
            problems.append(f"{name} printed ({figures[name]:.5g}) but must not be")
    return problems


def main():
    decks = sorted(d for d in CASES.glob("*.sp") if d.name.startswith(PREFIXES))
    return run_all(decks, check, "measurement")


if __name__ == "__main__":
    sys.exit(main())
