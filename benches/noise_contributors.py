#!/usr/bin/env python3
# ============================================================================
# noise_contributors.py    Largest noise contributors from .noise
# ============================================================================

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Sub-sources that the kit models and resistors report beside each total
PARTS = ("flicker", "ibd", "ibs", "idid", "ididedge", "igd", "igig", "igs",
         "rbulk", "rdrain", "rgate", "rjund", "rjuns", "rsource", "rwell",
         "thermal", "body", "end", "1overf")
SHOWN = 6


# ----------------------------------------------------------------------------
# Raw file
# ----------------------------------------------------------------------------

def read_raw(path):
    text = path.read_text()
    count = int(re.search(r"^No\. Variables:\s*(\d+)", text, re.M).group(1))
    points = int(re.search(r"^No\. Points:\s*(\d+)", text, re.M).group(1))
    header, values = text.split("\nVariables:")[1].split("\nValues:")
    names = [line.split()[1] for line in header.strip().splitlines() if len(line.split()) >= 3]
    numbers = values.split()
    if len(names) != count or len(numbers) != points * (count + 1):
        raise ValueError(f"{path}: {len(names)} names and {len(numbers)} values for {count} x {points}")
    rows = []
    for point in range(points):
        start = point * (count + 1) + 1
        rows.append(dict(zip(names, map(float, numbers[start:start + count]))))
    return rows


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# Cards of a deck and of the includes given by a path relative to it, as
# word lists. Kit libraries are not read, so a kit device is an instance of
# an unknown subcircuit.
def cards(path):
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(re.sub(r"\s*=\s*", "=", line))
    result = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include" and len(words) == 2:
            target = words[1].strip("'\"")
            if not os.path.isabs(target) and "$" not in target:
                result += cards(path.parent / target)
        else:
            result.append(words)
    return result


# Drain and source of a MOS device may be swapped in an extracted netlist
def terminals(nets):
    if len(nets) == 4:
        return (nets[1], nets[3]) + tuple(sorted((nets[0], nets[2])))
    return tuple(sorted(nets[:2])) + tuple(nets[2:])


# Maps each subcircuit ("" for the top) to its instances, each with its kind
# and its nets.
def circuits(path):
    result, current, control = {"": {}}, "", False
    for words in cards(path):
        keyword = words[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".subckt":
            current = words[1].lower()
            result[current] = {}
        elif keyword == ".ends":
            current = ""
        elif not keyword.startswith("."):
            fields = [word.lower() for word in words[1:] if "=" not in word]
            if keyword.startswith("x") and fields:
                kind, nets = fields[-1], fields[:-1]
            else:
                kind, nets = keyword[0], fields[:2]
            result[current][keyword] = (kind, terminals(nets))
    return result


def bare(name):
    return re.sub(r"\[\d+\]$", "", name)


# Names each group of devices that share a kind and nets inside one
# subcircuit: by the schematic device of that kind and nets where the
# schematic of the subcircuit exists, else by its first member. Fingers of an
# extracted device and the units of an array become one contributor.
def groups(circuit, schematics):
    named = {}
    for cell, instances in circuit.items():
        reference = {}
        sheet = schematics / f"{cell}.spice"
        if cell and sheet.is_file():
            for name, key in circuits(sheet).get(cell, {}).items():
                reference.setdefault(key, bare(name))
        first = {}
        for name in sorted(instances):
            first.setdefault(instances[name], bare(name))
        for name, key in instances.items():
            named[(cell, name)] = reference.get(key, first[key])
    return named


# ----------------------------------------------------------------------------
# Contributors
# ----------------------------------------------------------------------------

# ngspice names a flattened element by its letter, then the instance path
# (n.xdut.xcore.xm2.nsg13_lv_nmos). The path is walked down the deck's
# subcircuits, and the first instance of a kit device or of a primitive ends
# it, so the kit wrapper's own elements fold into that device.
def contributor(name, circuit, named):
    body = name[len("onoise_"):]
    if any(body.endswith("_" + part) for part in PARTS):
        return None
    path = body.lower().split(".")
    if len(path) > 1 and len(path[0]) == 1:
        path = path[1:]
    cell, walked = "", list(path)
    for depth, step in enumerate(path):
        if (cell, step) not in named:
            break
        kind = circuit[cell][step][0]
        if kind not in circuit:
            walked = path[:depth] + [named[(cell, step)]]
            break
        cell = kind
    return re.sub(r"[^a-z0-9]+", "_", "_".join(walked)).strip("_")


def shares(row, circuit, named):
    total = row["onoise_spectrum"] ** 2
    result = {}
    for name, value in row.items():
        if name.startswith("onoise_") and name != "onoise_spectrum":
            key = contributor(name, circuit, named)
            if key:
                result[key] = result.get(key, 0.0) + 100.0 * value * value / total
    return sorted(result.items(), key=lambda item: -item[1])


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    deck = Path(argv[2]) if len(argv) > 2 else folder / "run.sp"
    schematics = Path(argv[3]) if len(argv) > 3 else ROOT / "build" / "netlist"

    rows = read_raw(folder / "noise.raw")
    circuit = circuits(deck)
    named = groups(circuit, schematics)
    for target, label in ((1.0e9, "1g"), (2.5e9, "2g5")):
        row = min(rows, key=lambda r: abs(r["frequency"] - target))
        if abs(row["frequency"] - target) > 1e6:
            raise ValueError(f"no point at {target:g} Hz")
        for key, share in shares(row, circuit, named)[:SHOWN]:
            print(f"share_{label}_{key}_pct = {share:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
