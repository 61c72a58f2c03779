#!/usr/bin/env python3
# ============================================================================
# run_wiring.py    Known-answer tests of the wiring check
# ============================================================================
#
# $PYTHON_EXE tests/run_wiring.py

import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import wiring  # noqa: E402
from caselist import tally  # noqa: E402

CASES = ROOT / "tests" / "cases"


def comments(path, mark):
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0] == mark:
            found.append(words[1:])
    return found


def expect_failure(action):
    try:
        action()
    except (wiring.WiringError, OSError) as error:
        return [], str(error)
    return ["accepted an input it must refuse"], None


# ----------------------------------------------------------------------------
# Resistor networks
# ----------------------------------------------------------------------------

def check_network(path):
    notes = {words[0]: words[1:] for words in comments(path, "*") if words[0] in ("first", "second", "expect", "expect-fail")}

    def solve():
        ports, devices, resistors = wiring.read_spice(path, "lna_core")
        return wiring.effective_resistance(resistors, notes["first"], notes["second"])

    if "expect-fail" in notes:
        return expect_failure(solve)[0]
    value, tolerance = (float(word) for word in notes["expect"])
    ohm = solve()
    if abs(ohm - value) > tolerance:
        return [f"{ohm:.6g} ohm, expected {value} +- {tolerance}"]
    return []


def check_garbled(path):
    if path.suffix == ".spice":
        return expect_failure(lambda: wiring.read_spice(path, "lna_core"))[0]
    return expect_failure(lambda: wiring.read_nodes(path))[0]


def check_missing():
    problems = []
    with tempfile.TemporaryDirectory() as folder:
        for name, read in (("rc.spice", lambda path: wiring.read_spice(path, "lna_core")),
                           ("lna_core.res.ext", wiring.read_nodes)):
            problems += expect_failure(lambda: read(Path(folder) / name))[0]
    return problems


def check_nodes():
    nodes = wiring.read_nodes(CASES / "wiring_nodes_known.res.ext")
    expected = {"N.n0": (0.5, -1.0), "N.t1": (10.0, 0.2)}
    problems = []
    for node, point in expected.items():
        if node not in nodes or max(abs(a - b) for a, b in zip(nodes[node], point)) > 1e-9:
            problems.append(f"{node} at {nodes.get(node)}, expected {point}")
    if len(nodes) != len(expected):
        problems.append(f"{len(nodes)} nodes, expected {len(expected)}")
    return problems


# ----------------------------------------------------------------------------
# Nets named by connection
# ----------------------------------------------------------------------------

def check_naming(path):
    def name():
        ports, schematic, _ = wiring.read_spice(path, "schematic")
        drawn_ports, drawn, _ = wiring.read_spice(path, "drawn")
        names = wiring.name_nets(ports, schematic, drawn)
        wiring.fingers_of(schematic, drawn, names)
        return names

    expected = comments(path, "*")
    if ["expect-fail"] in expected:
        return expect_failure(name)[0]
    names = name()
    problems = []
    for words in expected:
        if words[0] == "expect" and names.get(words[1]) != words[2]:
            problems.append(f"{words[1]} named {names.get(words[1])}, expected {words[2]}")
    return problems


# ----------------------------------------------------------------------------
# Current density
# ----------------------------------------------------------------------------

# A case draws 'rect LAYER X1 Y1 X2 Y2' in the top cell and 'cellrect' in a
# device cell, places 'node NAME X Y', and lists 'resist A B OHM CURRENT' as
# a chain; 'drop NODE' leaves a node out of the operating point.
def check_density(path):
    import klayout.db as db
    rects, positions, resistors, flows, dropped, expect, fail = [], {}, [], [], set(), None, False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0] == "#":
            continue
        if words[0] in ("rect", "cellrect"):
            rects.append((words[0], words[1], [float(word) for word in words[2:6]]))
        elif words[0] == "node":
            positions[words[1]] = (float(words[2]), float(words[3]))
        elif words[0] == "resist":
            resistors.append((words[1], words[2], float(words[3])))
            flows.append(float(words[4]))
        elif words[0] == "drop":
            dropped.add(words[1])
        elif words[0] == "expect":
            expect = (float(words[1]), float(words[2]), words[3])
        elif words[0] == "expect-fail":
            fail = True

    # Node voltages along the chain, so that the currents are read back
    volts = {}
    for (a, b, ohm), flow in zip(resistors, flows):
        volts[b] = volts.setdefault(a, 1.0) - flow * ohm
    names = {node: wiring.spice_node(node) for node in volts}
    raw = {f"v({names[node].lower()})": value for node, value in volts.items() if node not in dropped}

    def run():
        with tempfile.TemporaryDirectory() as folder:
            gds = Path(folder) / "case.gds"
            layout = db.Layout()
            layout.dbu = 0.001
            top = layout.create_cell("case")
            device = layout.create_cell("device")
            for kind, layer, (x1, y1, x2, y2) in rects:
                cell = top if kind == "rect" else device
                cell.shapes(layout.layer(*wiring.GDS_LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
            top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
            layout.write(str(gds))
            read = wiring.currents(resistors, names, raw, "")
            drawing = wiring.Drawing(gds)
            nodes_of_net = {}
            for node, point in positions.items():
                nodes_of_net.setdefault(wiring.net_of(node), []).append(point)
            pieces = {net: drawing.pieces(clusters)
                      for net, clusters in drawing.clusters(nodes_of_net).items()}
            return wiring.worst_density(resistors, read, positions, pieces)

    if fail:
        return expect_failure(run)[0]
    worst, per_net = run()
    value, tolerance, net = expect
    problems = []
    if abs(worst[0] - value) > tolerance:
        problems.append(f"worst ratio {worst[0]:.4g}, expected {value} +- {tolerance}")
    if worst[1] != net:
        problems.append(f"worst on {worst[1]}, expected {net}")
    return problems


def main():
    checks = [(path.name, lambda path=path: check_network(path))
              for path in sorted(CASES.glob("wiring_network_*.spice"))]
    checks += [(path.name, lambda path=path: check_garbled(path))
               for path in sorted(CASES.glob("wiring_garbled_*"))]
    checks += [("missing extraction files", check_missing),
               ("wiring_nodes_known.res.ext", check_nodes)]
    checks += [(path.name, lambda path=path: check_naming(path))
               for path in sorted(CASES.glob("wiring_naming*.spice"))]
    checks += [(path.name, lambda path=path: check_density(path))
               for path in sorted(CASES.glob("wiring_density_*.txt"))]
    if len(checks) < 10:
        print("wiring test cases are missing")
        print("0 passed, 1 failed")
        return 1
    return tally((name, check()) for name, check in checks)


if __name__ == "__main__":
    sys.exit(main())
