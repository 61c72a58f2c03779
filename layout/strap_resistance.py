# ============================================================================
# strap_resistance.py    Strap resistance solved on the drawn metal
# ============================================================================
#
# $PYTHON_EXE layout/strap_resistance.py GDS STRAPS [--grid UM]

import sys

import klayout.db as db
import numpy as np

# Typical values of Magic's extraction deck for the kit (ohm/sq, ohm per cut)
SHEET = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088, "tm1": 0.018}
CUT   = {"v1": 9.0, "v2": 9.0, "v3": 9.0, "v4": 9.0, "tv1": 2.2}
GDS_LAYERS = {"m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
              "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
              "tv1": (125, 0), "tm1": (126, 0)}
STACK  = ["m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5", "tv1", "tm1"]
METALS = STACK[0::2]
VIAS   = STACK[1::2]

TOLERANCE  = 1e-10
ITERATIONS = 200000


class StrapError(Exception):
    pass


# ---------------------------------------------------------------- description
def numbers(words, count, line):
    if len(words) != count:
        raise StrapError(f"line '{line}' needs {count} numbers")
    try:
        return [float(word) for word in words]
    except ValueError:
        raise StrapError(f"line '{line}' has a word that is not a number")


def metal(word, line):
    if word not in METALS:
        raise StrapError(f"line '{line}' names no metal of {' '.join(METALS)}")
    return word


def read_straps(path):
    straps = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if not line or line.startswith("#"):
                continue
            words = line.split()
            key = words[0]
            if key == "strap":
                if len(words) != 2:
                    raise StrapError(f"line '{line}' needs one name")
                straps.append({"name": words[1], "terminal": [], "destination": []})
                continue
            if not straps:
                raise StrapError(f"line '{line}' comes before any strap")
            strap = straps[-1]
            if key == "probe":
                strap["probe"] = (metal(words[1], line), *numbers(words[2:], 2, line))
            elif key == "window":
                strap["window"] = numbers(words[1:], 4, line)
            elif key in ("terminal", "destination"):
                strap[key].append((metal(words[1], line), numbers(words[2:], 4, line)))
            else:
                raise StrapError(f"unknown line '{line}'")
    if not straps:
        raise StrapError(f"{path} holds no strap")
    for strap in straps:
        for key in ("probe", "window", "terminal", "destination"):
            if not strap.get(key):
                raise StrapError(f"strap {strap['name']} has no {key}")
    return straps


# ---------------------------------------------------------------- geometry
class Net:
    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(path)
        top = self.layout.top_cell()
        self.dbu = self.layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        self.regions = {}
        for name in STACK:
            index = self.layout.layer(*GDS_LAYERS[name])
            self.regions[name] = self.l2n.make_layer(index, name)
            self.l2n.connect(self.regions[name])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.regions[lower], self.regions[upper])
        self.l2n.extract_netlist()

    def probe(self, layer, x, y):
        net = self.l2n.probe_net(self.regions[layer], db.DPoint(x, y))
        if net is None:
            raise StrapError(f"no {layer} at {x} {y}")
        return net

    def shapes(self, net, layer, box):
        region = self.l2n.shapes_of_net(net, self.regions[layer], True)
        region.merge()
        return region & db.Region(box.to_itype(self.dbu))


# One net cut to the strap's window, each metal on a square grid and each
# via cut one resistor between two metals. The result is 1 V over the
# current from terminal to destination.
def solve(net_data, strap, grid):
    layer, px, py = strap["probe"]
    net = net_data.probe(layer, px, py)
    x1, y1, x2, y2 = strap["window"]
    window = db.DBox(x1, y1, x2, y2)
    step = int(round(grid / net_data.dbu))
    columns = int(round(window.width() / grid))
    rows = int(round(window.height() / grid))
    origin = db.Point(int(round(x1 / net_data.dbu)), int(round(y1 / net_data.dbu)))

    def raster(region):
        area = region.rasterize(origin, db.Vector(step, step), columns, rows)
        return np.array(area, dtype=float).reshape(rows, columns) > 0.5 * step * step

    # Metal on the grid, one node per filled square
    index = {}
    count = 0
    for name in METALS:
        filled = raster(net_data.shapes(net, name, window))
        numbered = -np.ones((rows, columns), dtype=np.int64)
        numbered[filled] = np.arange(count, count + int(filled.sum()))
        index[name] = numbered
        count += int(filled.sum())

    first, second, conductance = [], [], []
    for name in METALS:
        numbered = index[name]
        for a, b in ((numbered[:, :-1], numbered[:, 1:]), (numbered[:-1, :], numbered[1:, :])):
            both = (a >= 0) & (b >= 0)
            first.append(a[both])
            second.append(b[both])
            conductance.append(np.full(int(both.sum()), 1.0 / SHEET[name]))

    # One resistor per via cut, at the square under its centre
    cuts = {}
    for via, lower, upper in zip(VIAS, METALS, METALS[1:]):
        cuts[via] = 0
        for polygon in net_data.shapes(net, via, window).each():
            centre = polygon.bbox().center()
            row = (centre.y - origin.y) // step
            column = (centre.x - origin.x) // step
            if not (0 <= row < rows and 0 <= column < columns):
                continue
            a, b = index[lower][row, column], index[upper][row, column]
            if a < 0 or b < 0:
                raise StrapError(f"{via} cut at {centre.x * net_data.dbu:.3f} "
                                 f"{centre.y * net_data.dbu:.3f} misses its metal")
            first.append(np.array([a]))
            second.append(np.array([b]))
            conductance.append(np.array([1.0 / CUT[via]]))
            cuts[via] += 1
    first = np.concatenate(first)
    second = np.concatenate(second)
    conductance = np.concatenate(conductance)

    # Terminal at 1 V, destination at 0 V
    fixed = np.full(count, np.nan)
    for key, volts in (("terminal", 1.0), ("destination", 0.0)):
        squares = 0
        for name, (bx1, by1, bx2, by2) in strap[key]:
            mask = raster(net_data.shapes(net, name, db.DBox(bx1, by1, bx2, by2)))
            fixed[index[name][mask]] = volts
            squares += int(mask.sum())
        if squares == 0:
            raise StrapError(f"strap {strap['name']}: no metal of the net in its {key}")

    # Conjugate gradients on the free nodes, Jacobi preconditioned
    free = np.isnan(fixed)
    position = -np.ones(count, dtype=np.int64)
    position[free] = np.arange(int(free.sum()))
    size = int(free.sum())
    volts_fixed = np.nan_to_num(fixed)
    diagonal = np.zeros(size)
    rhs = np.zeros(size)
    edge_from, edge_to, edge_g = [], [], []
    for p, q in ((first, second), (second, first)):
        at_free = free[p]
        np.add.at(diagonal, position[p[at_free]], conductance[at_free])
        inner = at_free & free[q]
        edge_from.append(position[p[inner]])
        edge_to.append(position[q[inner]])
        edge_g.append(conductance[inner])
        boundary = at_free & ~free[q]
        np.add.at(rhs, position[p[boundary]], conductance[boundary] * volts_fixed[q[boundary]])
    edge_from = np.concatenate(edge_from)
    edge_to = np.concatenate(edge_to)
    edge_g = np.concatenate(edge_g)
    if size and np.any(diagonal == 0):
        diagonal[diagonal == 0] = 1.0

    def product(x):
        return diagonal * x - np.bincount(edge_from, weights=edge_g * x[edge_to], minlength=size)

    x = np.zeros(size)
    residual = rhs - product(x)
    z = residual / diagonal
    direction = z.copy()
    rz = residual @ z
    norm = np.sqrt(rhs @ rhs)
    for _ in range(ITERATIONS):
        if norm == 0 or np.sqrt(residual @ residual) <= TOLERANCE * norm:
            break
        step_vector = product(direction)
        alpha = rz / (direction @ step_vector)
        x += alpha * direction
        residual -= alpha * step_vector
        z = residual / diagonal
        rz_next = residual @ z
        direction = z + (rz_next / rz) * direction
        rz = rz_next
    else:
        raise StrapError(f"strap {strap['name']}: no convergence in {ITERATIONS} iterations")

    volts = volts_fixed.copy()
    volts[free] = x
    current = 0.0
    for p, q in ((first, second), (second, first)):
        leaving = (fixed[p] == 1.0) & ~(fixed[q] == 1.0)
        current += np.sum(conductance[leaving] * (1.0 - volts[q[leaving]]))
    if current <= 0:
        raise StrapError(f"strap {strap['name']}: terminal and destination are not joined")
    return 1.0 / current, cuts


# ---------------------------------------------------------------- main
def main(argv):
    args = list(argv)
    grid = 0.05
    if "--grid" in args:
        at = args.index("--grid")
        grid = float(args[at + 1])
        del args[at:at + 2]
    if len(args) != 2:
        raise StrapError("usage: strap_resistance.py GDS STRAPS [--grid UM]")
    gds, description = args
    straps = read_straps(description)
    net_data = Net(gds)
    for strap in straps:
        resistance, cuts = solve(net_data, strap, grid)
        counted = " ".join(f"{via} {count}" for via, count in cuts.items() if count)
        print(f"# {strap['name']}: {counted}")
        print(f"strap_{strap['name']}_ohm = {resistance:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (StrapError, OSError, RuntimeError) as error:
        print(f"strap_resistance: {error}", file=sys.stderr)
        sys.exit(1)
