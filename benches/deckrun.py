#!/usr/bin/env python3
# ============================================================================
# deckrun.py    Deck assembly and ngspice runs for command benches
# ============================================================================

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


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


def assemble(deck, control="", netlist=None):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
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

def simulate(name, text, prefix):
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)

    # ngspice's notes on stderr are unbuffered and once landed inside a
    # buffered figure line of stdout, so the two go to separate files.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream, open(folder / f"{name}.err", "w") as errors:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder,
                               stdout=stream, stderr=errors,
                               stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
        elif line.startswith(prefix):
            print(line)
    return code, figures, cpu


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Prints the run's figures and the CPU time, and returns the exit code of
# the bench: a run that failed or left a required figure out fails it.
def report(bench, name, code, figures, cpu, required):
    print(f"{name}_cpu_s = {cpu:.2f}")
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    if code != 0 or any(figure not in figures for figure in required):
        print(f"{bench}: the {name} run failed (exit {code}), see {name}.log")
        return 1
    return 0
