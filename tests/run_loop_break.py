#!/usr/bin/env python3
# ============================================================================
# run_loop_break.py    Tests of the replica loop's break point
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from loop import break_loop  # noqa: E402
from caselist import tally  # noqa: E402

CASES = ROOT / "tests" / "cases"

# Only the lna_bias instance moves, and the source sits inside lna_bias
EXPECTED_ONE = {
    "XMIA xa ro_drive tl tl sg13_lv_pmos w=64u l=0.15u ng=8 m=1",
    "vloop ro_drive ro dc 0 ac 1",
    "XMIA xa ro tl tl sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
}


def check_one():
    text = break_loop((CASES / "loop_break_one.spice").read_text())
    lines = [line.strip() for line in text.splitlines()]
    problems = [f"missing line: {line}" for line in EXPECTED_ONE if line not in lines]
    ends = [index for index, line in enumerate(lines) if line == ".ends"]
    if len(ends) != 2 or lines.index("vloop ro_drive ro dc 0 ac 1") != ends[1] - 1:
        problems.append("the test source is not the last line of lna_bias")
    return problems


def check_refused(name):
    try:
        break_loop((CASES / name).read_text())
    except ValueError:
        return []
    return ["accepted a netlist it must refuse"]


def main():
    checks = [("loop_break_one.spice", check_one),
              ("loop_break_none.spice", lambda: check_refused("loop_break_none.spice")),
              ("loop_break_two.spice", lambda: check_refused("loop_break_two.spice"))]
    return tally((name, check()) for name, check in checks)


if __name__ == "__main__":
    sys.exit(main())
