#!/usr/bin/env python3
# ============================================================================
# wiring.py    Path resistance and current density of the drawn core
# ============================================================================

import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from deckrun import ROOT, assemble, simulate

CELL      = "lna_core"
GDS       = Path("build/layout/lna_core.gds")
SCHEMATIC = Path("build/netlist/lna_core.spice")
MAGIC_RC  = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
OP_DECK   = ROOT / "benches" / "wiring.sp"

# ----------------------------------------------------------------------------
# Kit deck at typ and the house rule
# ----------------------------------------------------------------------------

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIAS   = ("Via1", "Via2", "Via3", "Via4", "TopVia1")
GDS_LAYERS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
              "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
              "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}

SHEET_OHM  = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088,
              "Metal5": 0.088, "TopMetal1": 0.018}
CUT_OHM    = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}
MIN_WIDTH  = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20,
              "Metal5": 0.20, "TopMetal1": 1.64}
METAL_RULE = {"Metal1": 1e-3, "Metal2": 1e-3, "Metal3": 1e-3, "Metal4": 1e-3,
              "Metal5": 1e-3, "TopMetal1": 3e-3}
CUT_RULE   = {"Via1": 0.2e-3, "Via2": 0.2e-3, "Via3": 0.2e-3, "Via4": 0.2e-3,
              "TopVia1": 0.5e-3}

# No reading can exceed the current over the narrowest Metal1 at its rule,
# so resistors that could not reach LEAST_READ of the rule are not read
READING_BOUND = MIN_WIDTH["Metal1"] * METAL_RULE["Metal1"]
LEAST_READ    = 0.05

SPAN_MARGIN = 0.1     # um around a resistor's nodes in which its cuts are read
SAMPLE_STEP = 0.25    # um between width samples along a resistor
CUT_GROUP   = 0.5     # um between cuts of one array
LUMP        = 2.0     # how far one piece may exceed the resistor it is read in
COVER       = 0.5     # share of the main metal's length that a second metal needs


class WiringError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def si(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(text)
    scale = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15}
    unit = match.group(2).lower()
    if unit not in scale:
        raise ValueError(text)
    return float(match.group(1)) * scale[unit]


def joined_lines(path):
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))
    return lines


class Device:
    def __init__(self, name, model, nodes, params, text=""):
        self.name, self.model, self.nodes, self.params, self.text = name, model, nodes, params, text


# Devices of the kit, resistors and the port list of one .subckt. Every line
# must be one of these, so a garbled file stops the check.
def read_spice(path, cell):
    ports, devices, resistors, inside = None, [], [], None
    for number, line in joined_lines(path):
        words = re.sub(r"\s\$.*$", "", line).split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1:
            inside = words[1]
            if inside == cell:
                ports = words[2:]
            continue
        if key == ".ends":
            inside = None
            continue
        if inside != cell:
            if inside or key.startswith("."):
                continue
            raise WiringError(f"{path}:{number}: a line outside any .subckt")
        try:
            if key[0] == "x":
                plain = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                if len(plain) < 3:
                    raise ValueError(line)
                devices.append(Device(words[0], plain[-1], plain[:-1],
                                      {key: si(value) for key, value in params.items()
                                       if key in ("w", "l", "ng")},
                                      " ".join(word for word in words[1:] if "=" in word)))
            elif key[0] == "r":
                if len(words) != 4:
                    raise ValueError(line)
                ohm = si(words[3])
                if ohm <= 0:
                    raise ValueError(line)
                resistors.append((words[1], words[2], ohm))
            elif key[0] == "c":
                if len(words) != 4:
                    raise ValueError(line)
                si(words[3])
            else:
                raise ValueError(line)
        except ValueError:
            raise WiringError(f"{path}:{number}: unreadable line '{line.strip()}'") from None
    if ports is None:
        raise WiringError(f"{path} holds no .subckt {cell}")
    return ports, devices, resistors


# Node positions in um from Magic's .res.ext ('rnode "NAME" 0 CAP X Y 0',
# lengths in units of its scale line's third value, in centimicrons)
def read_nodes(path):
    nodes, scale = {}, None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "scale":
                scale = float(words[3]) / 100.0
            elif words[0] == "rnode":
                if scale is None or len(words) != 7:
                    raise ValueError(line)
                nodes[words[1].strip('"')] = (float(words[4]) * scale, float(words[5]) * scale)
            elif words[0] == "resist":
                if len(words) != 4:
                    raise ValueError(line)
                float(words[3])
            elif words[0] not in ("device", "killnode"):
                raise ValueError(line)
        except (ValueError, IndexError):
            raise WiringError(f"{path}:{number}: unreadable line '{line.strip()}'") from None
    if not nodes:
        raise WiringError(f"{path} holds no node")
    return nodes


def net_of(node):
    return re.sub(r"\.[nt]\d+$", "", node)


# ----------------------------------------------------------------------------
# Nets named by connection
# ----------------------------------------------------------------------------

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Terminals that carry wiring current: no MOS bulk, no resistor body
WIRED = {"sg13_lv_nmos": (0, 1, 2), "sg13_lv_pmos": (0, 1, 2), "rppd": (0, 1), "cap_cmim": (0, 1)}


def orders(model):
    if model in MOS:
        return [(0, 1, 2, 3), (2, 1, 0, 3)]
    if model == "rppd":
        return [(0, 1, 2), (1, 0, 2)]
    return [tuple(range(2))]


def unit_size(device, schematic):
    fingers = device.params.get("ng", 1) if schematic else 1
    return (device.model, round(device.params.get("w", 0) / fingers * 1e9),
            round(device.params.get("l", 0) * 1e9))


def base_name(name):
    return re.sub(r"\[\d+\]$", "", name).upper().removeprefix("X")


# Schematic net to drawn net, from the labelled ports outwards: a device is
# placed once every drawn device of its kind and size that fits the nets known
# so far gives its other nets the same names.
def name_nets(schematic_ports, schematic, drawn):
    drawn_nets = {net_of(node) for device in drawn for node in device.nodes}
    missing = [port for port in schematic_ports if port not in drawn_nets]
    if missing:
        raise WiringError(f"no drawn net carries the port label of {' '.join(missing)}")
    names = {port: port for port in schematic_ports}
    open_devices = list(schematic)
    while open_devices:
        placed = []
        for device in open_devices:
            options = set()
            for other in drawn:
                if unit_size(other, False) != unit_size(device, True):
                    continue
                for order in orders(device.model):
                    nets = [net_of(other.nodes[index]) for index in order]
                    trial, fits = {}, True
                    for wanted, found in zip(device.nodes, nets):
                        if wanted in names:
                            fits &= names[wanted] == found
                        elif found in names.values() or trial.get(wanted, found) != found:
                            fits = False
                        else:
                            trial[wanted] = found
                    if fits:
                        options.add(frozenset(trial.items()))
            if not options:
                raise WiringError(f"no drawn device fits {device.name}")
            if len(options) == 1:
                names.update(dict(next(iter(options))))
                placed.append(device)
        if not placed:
            raise WiringError("nets not found by connection around "
                              + " ".join(device.name for device in open_devices))
        open_devices = [device for device in open_devices if device not in placed]
    return names


# Drawn fingers of each schematic device (bus members together), checked
# against the schematic's count
def fingers_of(schematic, drawn, names):
    wanted = defaultdict(list)
    for device in schematic:
        key = (unit_size(device, True), tuple(names[net] for net in device.nodes))
        wanted[key].append(device)
    found = defaultdict(list)
    for other in drawn:
        for order in orders(other.model):
            key = (unit_size(other, False), tuple(net_of(other.nodes[index]) for index in order))
            if key in wanted:
                found[key].append((other, order))
                break
    groups = defaultdict(list)
    for key, devices in wanted.items():
        count = sum(int(device.params.get("ng", 1)) for device in devices)
        if len(found[key]) != count:
            raise WiringError(f"{' '.join(device.name for device in devices)}: "
                              f"{len(found[key])} drawn fingers, the schematic has {count}")
        for device in devices:
            groups[base_name(device.name)] = found[key]
    return groups


# Terminal nodes of a schematic device on one of its schematic nets
def terminals(groups, names, device, net):
    nodes = set()
    for other, order in groups.get(device, []):
        for index in order:
            if index in WIRED[other.model] and net_of(other.nodes[index]) == names.get(net):
                nodes.add(other.nodes[index])
    return nodes


# ----------------------------------------------------------------------------
# Effective resistance
# ----------------------------------------------------------------------------

# Resistance between two joined node sets: the first set at one potential,
# the second at ground, nodes outside their joined part dropped.
def effective_resistance(resistors, first, second):
    first, second = set(first), set(second)
    if not first or not second:
        raise WiringError("a path end has no terminal")
    if first & second:
        raise WiringError(f"both ends hold {' '.join(sorted(first & second))}")
    links = defaultdict(list)
    for a, b, ohm in resistors:
        links[a].append(b)
        links[b].append(a)

    reached, queue = set(first), list(first)
    while queue:
        node = queue.pop()
        for other in links[node]:
            if other not in reached and other not in second:
                reached.add(other)
                queue.append(other)
    if not any(other in second for node in reached for other in links[node]):
        raise WiringError("the two ends are not joined by wiring")

    index = {node: 0 for node in first}
    for node in sorted(reached - first):
        index[node] = len(set(index.values()))
    size = len(set(index.values()))
    matrix = np.zeros((size, size))
    for a, b, ohm in resistors:
        ia, ib = index.get(a, -1 if a in second else None), index.get(b, -1 if b in second else None)
        if ia is None or ib is None or ia == ib:
            continue
        conductance = 1.0 / ohm
        for i, j in ((ia, ib), (ib, ia)):
            if i >= 0:
                matrix[i, i] += conductance
                if j >= 0:
                    matrix[i, j] -= conductance
    current = np.zeros(size)
    current[0] = 1.0
    return float(np.linalg.solve(matrix, current)[0])


# ----------------------------------------------------------------------------
# Budgeted paths
# ----------------------------------------------------------------------------

# Each path is a sum of parts, or the larger of them; each end is a list of
# (device, schematic net), or ("port", NET) for the labelled port node. An
# end marked "contacts" is joined one resistor beyond each terminal, where a
# terminal has exactly one: M2's gate budget leaves out each finger's own cut
# and ladder, which carry 1/48 of M2.
PATHS = [
    ("rf_in_m1_ohm", "sum", [([("port", "RF_IN")], [("M1", "RF_IN")])]),
    ("rf_in_m2_gate_ohm", "sum", [([("port", "RF_IN")], [("CA", "RF_IN")]),
                                  ([("CA", "G2")], [("M2", "G2", "contacts")])]),
    ("m2_source_ohm", "sum", [([("M2", "VSS")], [("port", "VSS")])]),
    ("vdd_hf_ohm", "sum", [([("port", "VDD")], [("MHF", "VDD")]),
                           ([("MHF", "HF")], [("M3", "HF"), ("M5", "HF")])]),
    ("vdd_hd_ohm", "sum", [([("port", "VDD")], [("MHD", "VDD")]),
                           ([("MHD", "HD")], [("RD", "HD")])]),
    ("rf_out_ohm", "sum", [([("M2", "RF_OUT"), ("M3", "RF_OUT"), ("M5", "RF_OUT")],
                            [("port", "RF_OUT")])]),
    ("rb_return_ohm", "sum", [([("RB", "FB")], [("MFB", "FB")]),
                              ([("MFB", "VSS")], [("port", "VSS")])]),
    ("s4_ohm", "max", [([("M4", "S4")], [("RS4", "S4")]),
                       ([("M4", "S4")], [("CS4", "S4")])]),
]

# Signal nodes, each from the device that drives it to the devices that take
# its signal current. The gate-bias resistors (10 to 20 kOhm), the SETTLE
# switches and the VB1 port feed these nodes at DC only, so a few tens of ohm
# ahead of them stay below 0.5% and are not in the 5 ohm budget.
SIGNAL_PATHS = [
    ("x_ohm", "max", [([("M1", "X")], [("RL", "X")]), ([("M1", "X")], [("CX", "X")])]),
    ("y_ohm", "max", [([("M4", "Y")], [("RD", "Y")]), ([("M4", "Y")], [("CY", "Y")])]),
    ("g3_ohm", "sum", [([("CY", "G3")], [("M3", "G3")])]),
    ("g4_ohm", "sum", [([("CX", "G4")], [("M4", "G4")])]),
    ("p5_ohm", "sum", [([("CBP", "P5")], [("M5", "P5")])]),
    ("vb1_ohm", "sum", [([("CB1", "VB1")], [("M1", "VB1")])]),
]


def end_nodes(end, groups, names, ports, resistors):
    nodes = set()
    for device, net, *how in end:
        if device == "port":
            if net not in ports:
                raise WiringError(f"{net} is no port of {CELL}")
            nodes.add(net)
            continue
        found = terminals(groups, names, device, net)
        if not found:
            raise WiringError(f"{device} has no drawn terminal on {net}")
        if how == ["contacts"]:
            links = defaultdict(list)
            for a, b, ohm in resistors:
                links[a].append(b)
                links[b].append(a)
            found = {links[node][0] if len(links[node]) == 1 else node for node in found}
        nodes |= found
    return nodes


def by_net(resistors):
    nets = defaultdict(list)
    for a, b, ohm in resistors:
        if net_of(a) != net_of(b):
            raise WiringError(f"resistor between {a} and {b} joins two nets")
        nets[net_of(a)].append((a, b, ohm))
    return nets


def path_figures(resistors, groups, names, ports, schematic):
    nets, figures, notes = by_net(resistors), {}, []
    for figure, how, parts in PATHS + SIGNAL_PATHS:
        values = []
        for first, second in parts:
            net = names[first[0][1]]
            value = effective_resistance(nets[net], end_nodes(first, groups, names, ports, nets[net]),
                                         end_nodes(second, groups, names, ports, nets[net]))
            values.append(value)
            notes.append(f"{figure}: {describe(first)} to {describe(second)}, {value:.4g} ohm")
        figures[figure] = sum(values) if how == "sum" else max(values)
    return figures, notes


def describe(end):
    return " and ".join(f"port {net}" if device == "port" else
                        f"{device} on {net}" + (" at its contacts" if how else "")
                        for device, net, *how in end)


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def spice_node(node):
    return re.sub(r"\W", "_", node.replace(".", "__"))


# The extracted core with its resistors and without its capacitors, in the
# schematic's port order. Each port's label node hangs on the pin through a
# 0 V source so that the raw file holds its voltage.
def op_netlist(ports, devices, resistors, schematic_ports, path):
    names = {}
    for node in {node for device in devices for node in device.nodes} | \
            {node for a, b, ohm in resistors for node in (a, b)}:
        names[node] = spice_node(node) + ("__port" if node in ports else "")
    if len({name.lower() for name in names.values()}) != len(names):
        raise WiringError("two extracted nodes differ only in case")
    wired = {node for a, b, ohm in resistors for node in (a, b)}
    lines = [f"* {CELL} with resistance, extracted for the wiring check",
             f".subckt {CELL} {' '.join(schematic_ports)}"]
    for number, device in enumerate(devices):
        extra = ""
        if device.model in MOS:
            extra = " pre_layout=0"
        elif device.model == "rppd" and all(node in wired for node in device.nodes[:2]):
            extra = " postsim=1"
        lines.append(f"x{number} {' '.join(names[node] for node in device.nodes)} "
                     f"{device.model} {device.text}{extra}")
    for number, (a, b, ohm) in enumerate(resistors):
        lines.append(f"r{number} {names[a]} {names[b]} {ohm:.9g}")
    for port in schematic_ports:
        if port in names:
            lines.append(f"vport_{spice_node(port)} {port} {names[port]} 0")
    lines.append(f".ends {CELL}")
    Path(path).write_text("\n".join(lines) + "\n")
    return names


def read_raw(path):
    variables, values, mode = [], [], None
    for line in Path(path).read_text().splitlines():
        if line.startswith("Variables:"):
            mode = "variables"
        elif line.startswith("Values:"):
            mode = "values"
        elif mode == "variables" and line.strip():
            variables.append(line.split()[1].lower())
        elif mode == "values" and line.strip():
            values.append(float(line.split()[-1]))
    if not variables or len(values) != len(variables):
        raise WiringError(f"{path} holds no operating point")
    return dict(zip(variables, values))


def currents(resistors, names, volts, prefix):
    flows = []
    for a, b, ohm in resistors:
        keys = [f"v({prefix}{names[node].lower()})" for node in (a, b)]
        missing = [key for key in keys if key not in volts]
        if missing:
            raise WiringError(f"the operating point has no {missing[0]}")
        flows.append((volts[keys[0]] - volts[keys[1]]) / ohm)
    return flows


# ----------------------------------------------------------------------------
# Drawn wiring
# ----------------------------------------------------------------------------

class Drawing:
    """Top-cell wiring of each net, with the generators' device cells left out."""

    def __init__(self, gds):
        import klayout.db as db
        self.db = db
        layout = db.Layout()
        layout.read(str(gds))
        top = layout.top_cell()
        self.dbu = layout.dbu
        indices = {name: layout.layer(*pair) for name, pair in GDS_LAYERS.items()}
        wiring = {name: db.Region(top.shapes(index)) for name, index in indices.items()}

        top.flatten(-1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.regions = {name: self.l2n.make_layer(index, name) for name, index in indices.items()}
        stack = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
                 "Metal5", "TopVia1", "TopMetal1")
        for name in stack:
            self.l2n.connect(self.regions[name])
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(self.regions[lower], self.regions[upper])
        self.l2n.extract_netlist()
        self.wiring = wiring
        self.cache = {}

    def probe(self, layer, x, y):
        return self.l2n.probe_net(self.regions[layer], self.db.DPoint(x, y))

    # Drawn clusters that carry a net, chosen by the net's extracted nodes
    def clusters(self, nodes_of_net):
        votes = defaultdict(lambda: defaultdict(int))
        for net, points in nodes_of_net.items():
            for x, y in points:
                for layer in METALS:
                    found = self.probe(layer, x, y)
                    if found is not None:
                        votes[found.cluster_id][net] += 1
                        self.cache.setdefault(found.cluster_id, found)
        owner = defaultdict(list)
        for cluster, counts in votes.items():
            owner[max(counts, key=counts.get)].append(self.cache[cluster])
        return owner

    def pieces(self, clusters):
        db = self.db
        rotate = db.Trans(db.Trans.R90)
        wiring = Wiring()
        for layer in METALS + VIAS:
            region = db.Region()
            for cluster in clusters:
                region += self.l2n.shapes_of_net(cluster, self.regions[layer], True)
            region = (region & self.wiring[layer]).merged()
            if layer in VIAS:
                boxes = [polygon.bbox() for polygon in region.each()]
                wiring.cuts[layer] = group_cuts([[box.left * self.dbu, box.bottom * self.dbu,
                                                  box.right * self.dbu, box.top * self.dbu]
                                                 for box in boxes])
                continue
            across, along = [], []
            for number, polygon in enumerate(region.each()):
                for part in polygon.decompose_trapezoids(db.Polygon.TD_simple):
                    box = part.bbox()
                    across.append([box.left, box.bottom, box.right, box.top, number])
                for part in polygon.transformed(rotate).decompose_trapezoids(db.Polygon.TD_simple):
                    box = part.bbox().transformed(rotate.inverted())
                    along.append([box.left, box.bottom, box.right, box.top, number])
            scale = np.array([self.dbu] * 4 + [1.0])
            wiring.metals[layer] = tuple(np.array(boxes, dtype=float).reshape(-1, 5) * scale
                                         for boxes in (across, along))
        wiring.join()
        return wiring


class Wiring:
    """One net's top-cell wiring: metal runs across x (column 4 the polygon) and
    along y for each metal, cut arrays for each via, and the graph that joins
    metal polygons through the cut arrays."""

    def __init__(self):
        self.metals, self.cuts, self.links = {}, {}, defaultdict(set)

    def join(self):
        for level, layer in enumerate(VIAS):
            for number, (box, count) in enumerate(self.cuts.get(layer, [])):
                for metal in (METALS[level], METALS[level + 1]):
                    across = self.metals.get(metal, (np.zeros((0, 5)),))[0]
                    touch = ((across[:, 0] <= box[2]) & (box[0] <= across[:, 2]) &
                             (across[:, 1] <= box[3]) & (box[1] <= across[:, 3]))
                    for polygon in set(across[touch, 4].astype(int)):
                        self.links[("cut", layer, number)].add(("metal", metal, polygon))
                        self.links[("metal", metal, polygon)].add(("cut", layer, number))

    def polygons_at(self, point):
        found = set()
        for layer, (across, along) in self.metals.items():
            if len(across):
                for polygon in across[containing(across, np.array([point]))[0], 4].astype(int):
                    found.add(("metal", layer, polygon))
        return found

    def narrowest(self, layer, polygon):
        across, along = self.metals[layer]
        mine = across[across[:, 4] == polygon]
        centres = np.column_stack(((mine[:, 0] + mine[:, 2]) / 2, (mine[:, 1] + mine[:, 3]) / 2))
        inside = containing(along, centres)
        height = np.where(inside, (along[:, 3] - along[:, 1])[None, :], -1.0).max(axis=1)
        return float(np.minimum(mine[:, 2] - mine[:, 0], height).min())

    # Cut arrays and inner metal polygons on every route with the fewest hops
    # between the polygons under two points, or None where a point has none
    def route(self, start, end):
        first, last = self.polygons_at(start), self.polygons_at(end)
        if not first or not last:
            return None
        forward, backward = self.hops(first), self.hops(last)
        shortest = min((forward[piece] for piece in last if piece in forward), default=None)
        if shortest is None:
            return None
        return [piece for piece in forward if piece in backward
                and forward[piece] + backward[piece] == shortest and piece not in first | last]

    def hops(self, sources):
        distance = {piece: 0 for piece in sources}
        queue = list(sources)
        while queue:
            following = []
            for piece in queue:
                for other in self.links[piece]:
                    if other not in distance:
                        distance[other] = distance[piece] + 1
                        following.append(other)
            queue = following
        return distance


# Cuts within CUT_GROUP of each other form one array: (bounding box, count)
def group_cuts(boxes):
    parent = list(range(len(boxes)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    order = sorted(range(len(boxes)), key=lambda i: boxes[i][0])
    for position, i in enumerate(order):
        for j in order[position + 1:]:
            if boxes[j][0] > boxes[i][2] + CUT_GROUP:
                break
            if boxes[j][1] <= boxes[i][3] + CUT_GROUP and boxes[i][1] <= boxes[j][3] + CUT_GROUP:
                parent[root(i)] = root(j)
    arrays = defaultdict(list)
    for i in range(len(boxes)):
        arrays[root(i)].append(boxes[i])
    return [(np.array([min(b[0] for b in group), min(b[1] for b in group),
                       max(b[2] for b in group), max(b[3] for b in group)]), len(group))
            for group in arrays.values()]


# ----------------------------------------------------------------------------
# Current density
# ----------------------------------------------------------------------------

def containing(boxes, points):
    inside = ((boxes[None, :, 0] <= points[:, None, 0]) & (points[:, None, 0] <= boxes[None, :, 2]) &
              (boxes[None, :, 1] <= points[:, None, 1]) & (points[:, None, 1] <= boxes[None, :, 3]))
    return inside


# The net's metal under each L-shaped route of a resistor (both orders of
# its legs). For each metal: the length it covers, its narrowest width
# across the route, and the resistance that it alone would have there.
def under_route(metals, start, end):
    routes = []
    for corner in ((end[0], start[1]), (start[0], end[1])):
        cover = {}
        for layer, (across, along) in metals.items():
            covered, narrowest, ohm = 0.0, np.inf, 0.0
            for a, b in ((start, corner), (corner, end)):
                length = abs(b[0] - a[0]) + abs(b[1] - a[1])
                horizontal = a[1] == b[1]
                boxes = along if horizontal else across
                if length == 0 or not len(boxes):
                    continue
                count = int(np.ceil(length / SAMPLE_STEP)) + 1
                inside = containing(boxes, np.linspace(a, b, count))
                size = (boxes[:, 3] - boxes[:, 1]) if horizontal else (boxes[:, 2] - boxes[:, 0])
                widths = np.where(inside, size[None, :], -1.0).max(axis=1)
                widths = widths[widths > 0]
                if len(widths):
                    covered += length * len(widths) / count
                    narrowest = min(narrowest, widths.min())
                    ohm += SHEET_OHM[layer] * length / count * np.sum(1.0 / widths)
            if covered > 0:
                cover[layer] = (covered, narrowest, ohm)
        routes.append(cover)
    return routes


# Readings of one resistor, each taken to carry its whole current:
#  - the metal that covers most of its likelier route, with any other metal
#    that covers at least COVER of that length and alone makes up no more
#    than LUMP times its value;
#  - each cut array within its span that could make up no more than LUMP
#    times what that metal leaves of its value, and at a point also its cut
#    count by value;
#  - between two wiring nodes, the cut arrays and inner polygons of the
#    routes with the fewest hops between them through the net's wiring.
# A resistor read on one metal that makes up most of its value, with no cut,
# is taken no wider than its own value gives.
def readings(resistor, current, start, end, wiring, terminal):
    a, b, ohm = resistor
    flow = abs(current)
    span = np.array([*start, *end])
    point = np.allclose(start, end, atol=1e-3)

    read = {}
    routes = [cover for cover in under_route(wiring.metals, start, end) if cover] if not point else []
    if routes:
        best = max(routes, key=lambda cover: max(item[0] for item in cover.values()))
        most = max(item[0] for item in best.values())
        read = {layer: item for layer, item in best.items()
                if item[0] >= COVER * most and item[2] <= LUMP * ohm}

    metal_ohm = 1.0 / sum(1.0 / item[2] for item in read.values()) if read else 0.0
    left = ohm - metal_ohm
    low = np.minimum(start, end) - SPAN_MARGIN
    high = np.maximum(start, end) + SPAN_MARGIN
    found, seen = [], set()
    for layer, arrays in wiring.cuts.items():
        for number, (box, count) in enumerate(arrays):
            if box[0] <= high[0] and low[0] <= box[2] and box[1] <= high[1] and low[1] <= box[3] \
                    and CUT_OHM[layer] / count <= LUMP * left:
                found.append((flow / (count * CUT_RULE[layer]), layer, f"{count} cuts", box))
                seen.add(("cut", layer, number))
    for kind, layer, number in (wiring.route(start, end) or []) if not (point or terminal) else []:
        if kind == "cut" and (kind, layer, number) not in seen:
            box, count = wiring.cuts[layer][number]
            found.append((flow / (count * CUT_RULE[layer]), layer, f"{count} cuts", box))
        elif kind == "metal":
            width = wiring.narrowest(layer, number)
            found.append((flow / (width * METAL_RULE[layer]), layer, f"{width:.3g} um wide", span))
    if point:
        for layer in {item[1] for item in found}:
            per_cut = flow * ohm / CUT_OHM[layer]
            found.append((per_cut / CUT_RULE[layer], layer, f"{CUT_OHM[layer] / ohm:.3g} cuts by value", span))

    length = abs(end[0] - start[0]) + abs(end[1] - start[1])
    alone = len(read) == 1 and not found and not terminal and metal_ohm * LUMP >= ohm
    for layer, (covered, width, part) in read.items():
        if alone:
            width = max(min(width, SHEET_OHM[layer] * length / ohm), MIN_WIDTH[layer])
        found.append((flow / (width * METAL_RULE[layer]), layer, f"{width:.3g} um wide", span))
    return found


def worst_density(resistors, flows, positions, pieces_of_net):
    order = sorted(range(len(resistors)), key=lambda index: -abs(flows[index]))
    worst, per_net = None, {}
    for index in order:
        if abs(flows[index]) / READING_BOUND < LEAST_READ:
            break
        a, b, ohm = resistors[index]
        net = net_of(a)
        if net not in pieces_of_net:
            continue
        if a not in positions or b not in positions:
            raise WiringError(f"no position for the nodes of resistor {a} {b}")
        terminal = bool(re.search(r"\.t\d+$", a) or re.search(r"\.t\d+$", b))
        for reading in readings(resistors[index], flows[index], np.array(positions[a]),
                                np.array(positions[b]), pieces_of_net[net], terminal):
            entry = (reading[0], net, reading[1], reading[2], reading[3], flows[index])
            if worst is None or entry[0] > worst[0]:
                worst = entry
            if net not in per_net or entry[0] > per_net[net][0]:
                per_net[net] = entry
    if worst is None:
        raise WiringError("no resistor of the drawn wiring carries current")
    return worst, per_net


def place(entry, schematic_names=None):
    ratio, net, layer, what, box, flow = entry
    net = (schematic_names or {}).get(net, net)
    return (f"{ratio:.3g} times the rule on {net}, {layer} ({what}) carrying {abs(flow) * 1e3:.3g} mA "
            f"between x {box[0]:.2f} y {box[1]:.2f} and x {box[2]:.2f} y {box[3]:.2f} um")


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

MAGIC_SCRIPT = """crashbackups stop
if {[catch {
drc off
gds read flat.gds
load CELL
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o rc.spice
} problem]} { puts "wiring: magic stopped: $problem" } else { puts "wiring: extracted" }
quit -noprompt
"""


# Magic reads the layout flattened, because the rppd marker drawn in the top
# cell must meet the poly of the generator's cell.
def extract(gds, folder):
    import klayout.db as db
    if not gds.is_file():
        raise WiringError(f"{gds} is missing, run make layout")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top.name != CELL:
        raise WiringError(f"the top cell of {gds} is {top.name}, not {CELL}")
    top.flatten(-1, True)
    layout.write(str(folder / "flat.gds"))
    for name in ("rc.spice", f"{CELL}.res.ext"):
        (folder / name).unlink(missing_ok=True)
    (folder / "extract.tcl").write_text(MAGIC_SCRIPT.replace("CELL", CELL))
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MAGIC_RC
    with open(folder / "extract.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"],
                       cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                       timeout=600)
    text = (folder / "extract.log").read_text(errors="replace")
    if "wiring: extracted" not in text:
        raise WiringError(f"magic did not extract {CELL}, see extract.log")
    return folder / "rc.spice", folder / f"{CELL}.res.ext"


def kit_devices(path):
    counts = defaultdict(int)
    for number, line in joined_lines(path):
        words = line.split()
        if words and words[0][0] in "xX":
            model = [word for word in words[1:] if "=" not in word][-1]
            counts[model] += 1
    return counts


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    sign_off = Path(os.environ["SIGNOFF_NETLIST"])

    spice, res_ext = extract(GDS, folder)
    ports, drawn, resistors = read_spice(spice, CELL)
    positions = read_nodes(res_ext)
    schematic_ports, schematic, _ = read_spice(SCHEMATIC, CELL)

    # The sign-off's own extraction of the same layout must hold the same devices
    ours = defaultdict(int)
    for device in drawn:
        ours[device.model] += 1
    theirs = kit_devices(sign_off)
    if dict(ours) != dict(theirs):
        raise WiringError(f"devices differ from the sign-off extraction: {dict(ours)} against {dict(theirs)}")

    names = name_nets(schematic_ports, schematic, drawn)
    groups = fingers_of(schematic, drawn, names)
    figures, notes = path_figures(resistors, groups, names, ports, schematic)
    for note in notes:
        print(f"wiring: {note}")

    # Operating point of the core with resistance under the schematic bias
    netlist = folder / "rc_op.spice"
    nodes = op_netlist(ports, drawn, resistors, schematic_ports, netlist)
    code, _, _ = simulate("wiring_op", assemble(OP_DECK, netlist=str(netlist)), "wiring:")
    if code != 0 or not (folder / "wiring_op.raw").is_file():
        raise WiringError(f"the operating point failed (exit {code}), see wiring_op.log")
    flows = currents(resistors, nodes, read_raw(folder / "wiring_op.raw"), "xdut.xcore.")

    drawing = Drawing(GDS)
    nodes_of_net = defaultdict(list)
    for node, point in positions.items():
        nodes_of_net[net_of(node)].append(point)
    owners = drawing.clusters(nodes_of_net)
    pieces = {net: drawing.pieces(clusters) for net, clusters in owners.items()}
    worst, per_net = worst_density(resistors, flows, positions, pieces)
    schematic_names = {drawn_net: net for net, drawn_net in names.items()}
    for entry in sorted(per_net.values(), key=lambda entry: -entry[0]):
        print(f"wiring: worst on a net: {place(entry, schematic_names)}")
    print(f"wiring: worst current density: {place(worst, schematic_names)}")
    figures["density_ratio"] = worst[0]

    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WiringError, OSError, subprocess.SubprocessError) as error:
        print(f"wiring: {error}")
        sys.exit(1)
