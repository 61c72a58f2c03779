#!/usr/bin/env python3
# ============================================================================
# loop.py    Replica loop bench with the loop broken in lna_bias
# ============================================================================

import os
import sys
from pathlib import Path

from deckrun import ROOT, assemble, report, simulate

REQUIRED = ("dc_gain_db", "ugf_mhz", "pm_deg")

# The amplifier's non-inverting input is the gate of MIA, on the replica
# node ro. The gate moves to ro_drive, and the test source closes the gap,
# so the loop is broken at a gate where no current flows.
AMPLIFIER_INPUT = "XMIA"


def break_loop(text):
    lines = text.splitlines()
    inside = False
    found = 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "lna_bias"
        elif inside and words[0].lower() == ".ends":
            lines.insert(index, "vloop ro_drive ro dc 0 ac 1")
            inside = False
            break
        elif inside and words[0].upper() == AMPLIFIER_INPUT:
            if len(words) < 3 or words[2] != "ro":
                raise ValueError(f"{AMPLIFIER_INPUT} has no gate on ro: {line}")
            words[2] = "ro_drive"
            lines[index] = " ".join(words)
            found += 1
    if found != 1:
        raise ValueError(f"found {found} {AMPLIFIER_INPUT} devices in lna_bias, expected one")
    return "\n".join(lines) + "\n"


def main(argv):
    deck = argv[1] if len(argv) > 1 else ROOT / "benches" / "loop.sp"
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    broken = Path(os.environ["SIGNOFF_DIR"]) / "loop_netlist.spice"
    try:
        broken.write_text(break_loop(netlist.read_text()))
    except ValueError as error:
        print(f"loop: {error}")
        return 1

    code, figures, cpu = simulate("loop", assemble(deck, netlist=str(broken)), prefix="loop:")
    return report("loop", "loop", code, figures, cpu, REQUIRED)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
