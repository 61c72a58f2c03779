#!/usr/bin/env python3
# ============================================================================
# run_wake.py    Known-answer tests of the wake measurement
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
RUNNER = ROOT / "benches" / "wake.py"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
REQUIRED = ("ready_ns", "gain_final_db", "gain_err_db")


# ----------------------------------------------------------------------------
# Case directives
# ----------------------------------------------------------------------------

def directives(deck):
    case = {"expect": {}, "missing": [], "fail": False}
    for line in deck.read_text().splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "*":
            continue
        if words[1] == "expect" and len(words) == 5:
            case["expect"][words[2]] = (float(words[3]), float(words[4]))
        elif words[1] == "expect-missing" and len(words) == 3:
            case["missing"].append(words[2])
        elif words[1] == "expect-fail":
            case["fail"] = True
        elif words[1] in ("reference", "header", "netlist") and len(words) == 3:
            case[words[1]] = CASES / words[2]
    return case


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def simulate(deck, case, folder):
    """Run a case with plain ngspice, or through the bench runner when it
    names a reference deck; return exit code, output and figures."""
    env = dict(os.environ, ROOT=str(ROOT))
    if "reference" in case:
        env.update(SIGNOFF_DIR=folder, SIGNOFF_CORNER="test",
                   SIGNOFF_HEADER=str(case["header"]),
                   SIGNOFF_NETLIST=str(case["netlist"]))
        command = [sys.executable, str(RUNNER), str(deck), str(case["reference"])]
    else:
        command = ["ngspice", "-b", str(deck)]

    result = subprocess.run(command, cwd=folder, env=env, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    for log in sorted(Path(folder).glob("*.log")):
        output += log.read_text(errors="replace")

    figures = figures_in(result.stdout, FIGURE)
    return result.returncode, output, figures


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def check(deck):
    case = directives(deck)
    if not (case["expect"] or case["missing"] or case["fail"]):
        return ["no expectation in the file"]
    with tempfile.TemporaryDirectory() as folder:
        code, output, figures = simulate(deck, case, folder)

    problems = []
    for name in case["missing"]:
        if name in figures:
            problems.append(f"{name} = {figures[name]:.6g} printed but must not be")

    # An expected failure is a non-zero exit or a required figure not printed
    if case["fail"]:
        printed = [name for name in REQUIRED if name in figures]
        if code == 0 and len(printed) == len(REQUIRED):
            problems.append(f"expected a failure, got {figures}")
        return problems

    if code != 0:
        problems.append(f"exit code {code}")
    if re.search(r"^Error", output, re.M):
        problems.append("ngspice reported an error")
    problems += compare(figures, case["expect"])
    return problems


def main():
    return run_all(sorted(CASES.glob("wake_*.sp")), check, "wake")


if __name__ == "__main__":
    sys.exit(main())
