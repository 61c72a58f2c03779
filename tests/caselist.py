# ============================================================================
# caselist.py    Shared loop of the known-answer test runners
# ============================================================================

import shutil


def run_all(decks, check, label):
    if shutil.which("ngspice") is None:
        print("ngspice not found")
        print("0 passed, 1 failed")
        return 1
    if not decks:
        print(f"no {label} test cases found")
        print("0 passed, 1 failed")
        return 1

    passed = failed = 0
    for deck in decks:
        problems = check(deck)
        if problems:
            failed += 1
            for problem in problems:
                print(f"FAIL {deck.name}: {problem}")
        else:
            passed += 1
            print(f"pass {deck.name}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0
