#!/usr/bin/env python3
# ============================================================================
# wake.py    Wake bench with its .ac gain reference
# ============================================================================

import os
import shutil
import sys
from pathlib import Path

from deckrun import ROOT, assemble, report, simulate

REQUIRED = ("ready_ns", "gain_final_db", "gain_err_db")
IMAGE = ROOT / "build" / "seq" / "guava_seq.vvp"


# ----------------------------------------------------------------------------
# Reference, then transient
# ----------------------------------------------------------------------------

# The two decks run as two ngspice processes. libvvp holds one Icarus
# simulation for each process, and an .ac run after the transient would find
# the sequencer dead and EN at its power-down level.
def main(argv):
    transient = argv[1] if len(argv) > 1 else ROOT / "benches" / "wake.sp"
    reference = argv[2] if len(argv) > 2 else ROOT / "benches" / "wake_ac.sp"

    # ngspice lowercases the d_cosim image path. The image is copied into the
    # run folder and named there by its bare file name.
    if not IMAGE.is_file():
        print(f"wake: {IMAGE} is missing, run make seq-cosim")
        return 1
    shutil.copyfile(IMAGE, Path(os.environ["SIGNOFF_DIR"]) / IMAGE.name)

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
