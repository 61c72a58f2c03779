#!/usr/bin/env python3
# ============================================================================
# wake.py    Wake bench with its .ac gain reference
# ============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
REQUIRED = ("ready_ns", "gain_final_db", "gain_err_db")


# ----------------------------------------------------------------------------
# Deck assembly
# ----------------------------------------------------------------------------

# Project includes are inlined with $ROOT replaced in their text, because
# ngspice expands no variable inside the d_cosim model string.
def inline(path):
    lines = []
    for line in Path(path).read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = INCLUDE.match(line)
        if match:
            target = Path(os.path.expandvars(match.group(1)))
            if target.is_relative_to(ROOT):
                lines.append(inline(target))
            else:
                lines.append(f".include {target}")
        elif line.strip().lower() != ".end":
            lines.append(line)
    return "\n".join(lines)


def assemble(deck, control=""):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "")

    parts = [f"* {Path(deck).stem} at {corner}",
             f".include {header}",
             f".include {netlist}"]
    if control:
        parts += [".control", control, ".endc"]
    parts.append(inline(deck))

    # The header's parameters (the corner's vdd, a row's cc or ten) are
    # repeated after the body, because ngspice keeps the last definition and
    # the deck sets its own defaults.
    parts += [line for line in Path(header).read_text().splitlines()
              if line.lower().startswith(".param")]
    parts += [".end", ""]
    return "\n".join(parts)


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def simulate(name, text):
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder,
                               stdout=stream, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
        elif line.startswith("wake:"):
            print(line)
    return code, figures, cpu


# ----------------------------------------------------------------------------
# Reference, then transient
# ----------------------------------------------------------------------------

# The two decks run as two ngspice processes. libvvp holds one Icarus
# simulation for each process, and an .ac run after the transient would find
# the sequencer dead and EN at its power-down level.
def main(argv):
    transient = argv[1] if len(argv) > 1 else ROOT / "benches" / "wake.sp"
    reference = argv[2] if len(argv) > 2 else ROOT / "benches" / "wake_ac.sp"

    code, figures, cpu = simulate("wake_ac", assemble(reference))
    print(f"ac_cpu_s = {cpu:.2f}")
    if code != 0 or "gain_ac_db" not in figures:
        print(f"wake: the .ac reference run failed (exit {code}), see wake_ac.log")
        return 1

    control = f"set wake_ac_gain_db = {figures['gain_ac_db']}"
    code, figures, cpu = simulate("wake_tran", assemble(transient, control))
    print(f"tran_cpu_s = {cpu:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value}")

    if code != 0 or any(name not in figures for name in REQUIRED):
        print(f"wake: the transient run failed (exit {code}), see wake_tran.log")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
