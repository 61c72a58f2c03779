#!/usr/bin/env python3
# ============================================================================
# wake.py    Wake bench with its .ac gain reference
# ============================================================================

import sys

from deckrun import ROOT, assemble, report, simulate

REQUIRED = ("ready_ns", "gain_final_db", "gain_err_db")


# ----------------------------------------------------------------------------
# Reference, then transient
# ----------------------------------------------------------------------------

# The two decks run as two ngspice processes. libvvp holds one Icarus
# simulation for each process, and an .ac run after the transient would find
# the sequencer dead and EN at its power-down level.
def main(argv):
    transient = argv[1] if len(argv) > 1 else ROOT / "benches" / "wake.sp"
    reference = argv[2] if len(argv) > 2 else ROOT / "benches" / "wake_ac.sp"

    code, figures, cpu = simulate("wake_ac", assemble(reference), "wake:")
    print(f"ac_cpu_s = {cpu:.2f}")
    if code != 0 or "gain_ac_db" not in figures:
        print(f"wake: the .ac reference run failed (exit {code}), see wake_ac.log")
        return 1

    control = f"set wake_ac_gain_db = {figures['gain_ac_db']}"
    code, figures, cpu = simulate("wake_tran", assemble(transient, control), "wake:")
    return report("wake", "wake_tran", code, figures, cpu, REQUIRED)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
