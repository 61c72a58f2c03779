# ============================================================================
# caselist.py    Shared loop of the known-answer test runners
# ============================================================================

import re
import shutil

# A figure line of a run: 'name = number'
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_all(decks, check, label):
    if shutil.which("ngspice") is None:
        print("ngspice not found")
        print("0 passed, 1 failed")
        return 1
    if not decks:
        print(f"no {label} test cases found")
        print("0 passed, 1 failed")
        return 1

    return tally((deck.name, check(deck)) for deck in decks)


# Takes (name, problems) pairs, prints one line for each and the closing
# count, and returns the exit code.
def tally(results):
    passed = failed = 0
    for name, problems in results:
        if problems:
            failed += 1
            for problem in problems:
                print(f"FAIL {name}: {problem}")
        else:
            passed += 1
            print(f"pass {name}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


# Problems of a run's figures against the expected values and tolerances
def compare(figures, expect):
    problems = []
    for name, (value, tolerance) in expect.items():
        if name not in figures:
            problems.append(f"{name} not printed")
        elif abs(figures[name] - value) > tolerance:
            problems.append(f"{name} = {figures[name]:.6g}, expected {value} +- {tolerance}")
    return problems


# The figures that a run printed, by name
def figures_in(text, pattern=FIGURE):
    figures = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures
