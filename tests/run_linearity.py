#!/usr/bin/env python3
# ============================================================================
# run_linearity.py    Known-answer tests of the two-tone measurement
# ============================================================================

import sys
from pathlib import Path

from caselist import run_all
from run_measures import check

CASES = Path(__file__).resolve().parent / "cases"


def main():
    decks = sorted(CASES.glob("twotone_*.sp"))
    return run_all(decks, check, "two-tone")


if __name__ == "__main__":
    sys.exit(main())
