# ============================================================================
# rnm.py    Fits and tone measurements of the model bench
# ============================================================================

import cmath
import math


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# Reads the columns of an ngspice wrdata file. A row that is not all numbers,
# or a table with fewer rows than needed, is refused.
def read_table(path, columns, rows_needed=2):
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    table = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers")
        if len(values) < columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, {columns} needed")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        table.append(values)
    if len(table) < rows_needed:
        raise MeasureError(f"{path}: {len(table)} rows, {rows_needed} needed")
    return table


def solve(matrix, vector):
    size = len(vector)
    rows = [list(row) + [vector[i]] for i, row in enumerate(matrix)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise MeasureError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                for k in range(column, size + 1):
                    rows[row][k] -= factor * rows[column][k]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def least_squares(equations):
    """equations: (coefficients, right-hand side) pairs"""
    size = len(equations[0][0])
    matrix = [[0.0] * size for _ in range(size)]
    vector = [0.0] * size
    for row, value in equations:
        for i in range(size):
            vector[i] += row[i] * value
            for j in range(size):
                matrix[i][j] += row[i] * row[j]
    return solve(matrix, vector)


# Compass search from a grid's best point: each move in turn is taken from
# the latest best point when it lowers the cost, and the step halves once no
# move does. Coordinates stay within [low, high].
def pattern_search(cost, start, step, low, high, moves):
    best = list(start)
    best_cost = cost(best)
    while step > 1e-7:
        moved = False
        for move in moves:
            point = [min(max(value + step * sign, low), high) for value, sign in zip(best, move)]
            point_cost = cost(point)
            if point_cost < best_cost:
                best, best_cost, moved = point, point_cost, True
        if not moved:
            step /= 2
    return best


# ----------------------------------------------------------------------------
# Transfer curves
# ----------------------------------------------------------------------------

# Degree 5 over +-30 mV about the bias point. At reltol 1e-6 the cubic term
# of the nearly linear driver still stands some twenty times above the
# solver's scatter, and the fifth-order term keeps the curvature further out
# from leaking into it (fits over +-20 mV and +-30 mV agree within 1%, over
# +-50 mV the input stage's cubic came out 5% low).
CURVE_HALF_RANGE = 0.03
CURVE_DEGREE = 5


def fit_curve(offsets, values, half_range=CURVE_HALF_RANGE, degree=CURVE_DEGREE):
    """Polynomial coefficients [a0, a1, ...] of values against offsets from
    the bias point, over a range symmetric about it."""
    points = [(x, y) for x, y in zip(offsets, values) if abs(x) <= half_range * (1 + 1e-9)]
    below = sum(1 for x, _ in points if x < -half_range / 2)
    above = sum(1 for x, _ in points if x > half_range / 2)
    if len(points) < degree + 3 or below < 2 or above < 2:
        raise MeasureError(f"the sweep does not cover +-{half_range * 1e3:.0f} mV about the bias point")
    scaled = [(x / half_range, y) for x, y in points]
    coefficients = least_squares([([u ** i for i in range(degree + 1)], y) for u, y in scaled])
    return [c / half_range ** i for i, c in enumerate(coefficients)]


# A current against a gate and RF_OUT together, fitted at total degree 5
# over +-30 mV of the gate and +-60 mV of RF_OUT, about twice the output's
# swing at the model's lowest two-tone level.
SURFACE_HALF_RANGES = (0.03, 0.06)
SURFACE_DEGREE = 5


def fit_surface(points, half_ranges=SURFACE_HALF_RANGES, degree=SURFACE_DEGREE):
    """points: (x, y, value), offsets from the bias point. Returns the
    coefficients {(i, j): c} of value = sum c x^i y^j, i + j <= degree."""
    half_x, half_y = half_ranges
    inside = [(x, y, value) for x, y, value in points
              if abs(x) <= half_x * (1 + 1e-9) and abs(y) <= half_y * (1 + 1e-9)]
    terms = [(i, j) for i in range(degree + 1) for j in range(degree + 1 - i)]
    for axis, half in ((0, half_x), (1, half_y)):
        below = len({point[axis] for point in inside if point[axis] < -half / 2})
        above = len({point[axis] for point in inside if point[axis] > half / 2})
        if below < 2 or above < 2:
            raise MeasureError(f"the sweep does not cover +-{half_x * 1e3:.0f} mV by "
                               f"+-{half_y * 1e3:.0f} mV about the bias point")
    if len(inside) < 2 * len(terms):
        raise MeasureError(f"{len(inside)} points for {len(terms)} surface terms")
    rows = [([(x / half_x) ** i * (y / half_y) ** j for i, j in terms], value)
            for x, y, value in inside]
    coefficients = least_squares(rows)
    return {(i, j): c / half_x ** i / half_y ** j for (i, j), c in zip(terms, coefficients)}


# ----------------------------------------------------------------------------
# Node ratios against frequency
# ----------------------------------------------------------------------------

# Levy's linearised fits, H(f) (1 + a1 s + a2 s^2) = b0 + b1 s, over the band
# of the table. Each point gives a real and an imaginary equation.
def fit_pole(points):
    """points: (frequency, complex ratio). Returns (gain, pole in Hz) of
    gain / (1 + j f / pole)."""
    equations = []
    for frequency, ratio in points:
        omega = 2 * math.pi * frequency
        equations.append(([1.0, omega * ratio.imag], ratio.real))
        equations.append(([0.0, -omega * ratio.real], ratio.imag))
    gain, tau = least_squares(equations)
    if tau <= 0:
        raise MeasureError("the ratio has no pole in the band")
    return gain, 1 / (2 * math.pi * tau)


def lead_residual(points, tau_1, tau_2):
    """Least-squares gain and zero for two set poles, and the rms error of the
    fit relative to the ratio's mean magnitude"""
    equations = []
    for frequency, ratio in points:
        s = 2j * math.pi * frequency
        denominator = (1 + s * tau_1) * (1 + s * tau_2)
        for part in (lambda z: z.real, lambda z: z.imag):
            equations.append(([part(1 / denominator), part(s / denominator)], part(ratio)))
    b0, b1 = least_squares(equations)
    error = 0.0
    for frequency, ratio in points:
        s = 2j * math.pi * frequency
        error += abs((b0 + b1 * s) / ((1 + s * tau_1) * (1 + s * tau_2)) - ratio) ** 2
    scale = sum(abs(ratio) for _, ratio in points) / len(points)
    return math.sqrt(error / len(points)) / scale, b0, b1


# The two poles are searched on a grid of real values from 1 GHz to 1 THz
# and then refined by a pattern search in log frequency. A free fit of the
# denominator gave a complex pair at the fast corners, which a chain of real
# first-order sections cannot follow.
LEAD_POLE_RANGE = (1e9, 1e12)
LEAD_MAX_ERROR = 0.005


def fit_lead(points):
    """Returns (gain, zero, lead pole, second pole) in Hz of
    gain (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2)), wp1 the pole nearer the zero."""
    def trial(first, second):
        taus = [1 / (2 * math.pi * 10 ** value) for value in (first, second)]
        return lead_residual(points, *taus) + (first, second)

    low, high = (math.log10(limit) for limit in LEAD_POLE_RANGE)
    grid = [low + (high - low) * k / 30 for k in range(31)]
    start = min(((first, second) for i, first in enumerate(grid) for second in grid[i:]),
                key=lambda point: trial(*point)[0])
    first, second = pattern_search(lambda point: trial(*point)[0], start,
                                   (high - low) / 30, low, high, ((1, 0), (-1, 0), (0, 1), (0, -1)))

    error, b0, b1, first, second = trial(first, second)
    if error > LEAD_MAX_ERROR:
        raise MeasureError(f"the ratio is not a lead with two real poles ({error:.2%} rms error)")
    if b0 == 0 or b1 == 0 or b0 / b1 <= 0:
        raise MeasureError("the fitted zero lies in the right half-plane or nowhere")
    zero = (b0 / b1) / (2 * math.pi)
    poles = sorted((10 ** first, 10 ** second), key=lambda pole: abs(math.log(pole / zero)))
    return b0, zero, poles[0], poles[1]


# ----------------------------------------------------------------------------
# Gate couplings
# ----------------------------------------------------------------------------

# Each coupled gate is a high-pass of its source, gain s tau / (1 + s tau),
# with tau the coupling capacitance against the gate resistor.
COUPLING_MAX_ERROR = 0.02
SETTLE_BAND = (0.7e9, 1.42e9)
SETTLE_MAX_ERROR = 0.03
SETTLE_TAU_RANGE = (1e-12, 1e-7)


def fit_high_pass(points):
    """points: (frequency, complex ratio). Returns (gain, tau) of
    gain s tau / (1 + s tau), refined by reweighting the linearised fit."""
    if len(points) < 4:
        raise MeasureError("the coupling table holds fewer than four points")
    tau = None
    for _ in range(4):
        equations = []
        for frequency, ratio in points:
            omega = 2 * math.pi * frequency
            weight = 1.0 if tau is None else 1 / abs(1 + 1j * omega * tau)
            equations.append(([0.0, weight * omega * ratio.imag], weight * ratio.real))
            equations.append(([weight * omega, -weight * omega * ratio.real], weight * ratio.imag))
        product, tau = least_squares(equations)
        if tau <= 0:
            raise MeasureError("the coupling has no high-pass corner in the band")
    gain = product / tau
    error = 0.0
    for frequency, ratio in points:
        s = 2j * math.pi * frequency
        error += abs(gain * s * tau / (1 + s * tau) - ratio) ** 2
    error = math.sqrt(error / len(points)) / abs(gain)
    if gain <= 0 or error > COUPLING_MAX_ERROR:
        raise MeasureError(f"the coupling is not a first-order high-pass ({error:.2%} rms error)")
    return gain, tau


def settle_residual(points, tau):
    """Least-squares low- and high-frequency gains of (low + s tau high) /
    (1 + s tau) for a set tau, and the rms error relative to the mean ratio.
    The low-frequency gain is held at zero or above."""
    equations = []
    for frequency, ratio in points:
        s = 2j * math.pi * frequency
        for part in (lambda z: z.real, lambda z: z.imag):
            equations.append(([part(1 / (1 + s * tau)), part(s * tau / (1 + s * tau))], part(ratio)))
    low, high = least_squares(equations)
    if low < 0:
        low = 0.0
        (high,) = least_squares([([row[1]], value) for row, value in equations])
    error = 0.0
    for frequency, ratio in points:
        s = 2j * math.pi * frequency
        error += abs((low + s * tau * high) / (1 + s * tau) - ratio) ** 2
    scale = sum(abs(ratio) for _, ratio in points) / len(points)
    return math.sqrt(error / len(points)) / scale, low, high


# With SETTLE high the closed switch both shunts the gate and loads the node
# that drives it through the coupling capacitor, so the ratio keeps a floor
# below the corner and stays under one above it. A plain high-pass fitted to
# the magnitude left 8 to 15 degrees of extra lead at 1 GHz, and the two
# paths then summed wrongly. The ratio is fitted in complex form over half an
# octave each side of 1 GHz, with tau searched in log steps and the two gains
# solved at each. A free low-frequency gain ran negative on the nearly flat
# auxiliary path, with tau at the end of its range, so it is held at zero or
# above.
def fit_settle(points):
    """points: (frequency, complex ratio of a path with SETTLE high to the same
    with SETTLE low). Returns (low, high, tau, rms error) of
    (low + s tau high) / (1 + s tau) over SETTLE_BAND."""
    band = [(f, ratio) for f, ratio in points if SETTLE_BAND[0] * (1 - 1e-6) <= f <= SETTLE_BAND[1] * (1 + 1e-6)]
    if len(band) < 4:
        raise MeasureError("the SETTLE ratio does not cover 0.7 GHz to 1.4 GHz")
    if any(abs(ratio) == 0 or abs(ratio) > 1.02 for _, ratio in band):
        raise MeasureError("the SETTLE ratio is not a loss below one")
    low_limit, high_limit = (math.log10(limit) for limit in SETTLE_TAU_RANGE)
    grid = [low_limit + (high_limit - low_limit) * k / 100 for k in range(101)]

    def cost(point):
        return settle_residual(band, 10 ** point[0])[0]

    start = min(([value] for value in grid), key=cost)
    (best,) = pattern_search(cost, start, (high_limit - low_limit) / 100,
                             low_limit, high_limit, ((-1,), (1,)))
    error, low, high = settle_residual(band, 10 ** best)
    if error > SETTLE_MAX_ERROR:
        raise MeasureError(f"the SETTLE ratio is not a first-order section ({error:.2%} rms error)")
    return low, high, 10 ** best, error


# ----------------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------------

SOURCE_OHMS = 50.0


def available_dbm(amplitude):
    """Available power of a source of this peak open-circuit voltage"""
    if amplitude <= 0:
        raise MeasureError("a tone of no amplitude")
    return 10 * math.log10(amplitude ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def phasor(samples, frequency, step):
    """Peak amplitude phasor of one frequency over the whole record, which must
    hold a whole number of its periods."""
    count = len(samples)
    cycles = frequency * count * step
    if count < 16 or abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
        raise MeasureError(f"{frequency:.6g} Hz is not periodic in {count} samples of {step:.3g} s")
    total = 0j
    for index, value in enumerate(samples):
        total += value * cmath.exp(-2j * math.pi * frequency * index * step)
    return 2 * total / count


def read_samples(text):
    """Input and output samples from the bench's 'sample N in out' lines,
    which must be numbered without a gap."""
    inputs, outputs = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "sample":
            continue
        try:
            index = int(words[1])
            source, output = float(words[2]), float(words[3])
        except (IndexError, ValueError):
            raise MeasureError(f"garbled sample line: {line.strip()}")
        if index != len(inputs) or len(words) != 4:
            raise MeasureError(f"sample {len(inputs)} missing or garbled")
        if not (math.isfinite(source) and math.isfinite(output)):
            raise MeasureError(f"sample {index} is not finite")
        inputs.append(source)
        outputs.append(output)
    if not inputs:
        raise MeasureError("no samples")
    return inputs, outputs


def read_levels(text):
    """(time in ns, RF_OUT) from the step bench's 'level NS value' lines, in
    rising time without a repeat"""
    levels = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "level":
            continue
        try:
            if len(words) != 3:
                raise ValueError
            time, value = float(words[1]), float(words[2])
        except ValueError:
            raise MeasureError(f"garbled level line: {line.strip()}")
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasureError(f"level at {words[1]} ns is not finite")
        if levels and time <= levels[-1][0]:
            raise MeasureError(f"level at {time:g} ns out of order")
        levels.append((time, value))
    if len(levels) < 2:
        raise MeasureError("fewer than two levels")
    return levels


# RF_OUT must stand at its power-down level until EN rises and then cross
# 90% of the way to its operating level, interpolated between samples.
def wake_ns(levels, en_ns, low, high, fraction=0.9):
    """Time from EN to RF_OUT reaching low + fraction (high - low)"""
    span = high - low
    if span == 0:
        raise MeasureError("the operating and power-down levels are equal")
    before = [value for time, value in levels if time <= en_ns]
    if not before or abs(before[-1] - low) > 0.01 * abs(span):
        raise MeasureError("RF_OUT is not at its power-down level when EN rises")
    target = low + fraction * span
    previous = None
    for time, value in levels:
        if time <= en_ns:
            previous = (time, value)
            continue
        if (value - target) * span >= 0:
            start_time, start_value = previous
            return start_time + (target - start_value) / (value - start_value) * (time - start_time) - en_ns
        previous = (time, value)
    raise MeasureError(f"RF_OUT never reaches {fraction:.0%} of its operating level")


def gain_db(inputs, outputs, frequency, step):
    """2 Vout / Vs, in dB, at one frequency"""
    source = abs(phasor(inputs, frequency, step))
    output = abs(phasor(outputs, frequency, step))
    if source == 0 or output == 0:
        raise MeasureError("no tone at the gain frequency")
    return 20 * math.log10(2 * output / source)


def two_tone(inputs, outputs, low, high, step):
    """Per-tone input power (dBm), the weaker fundamental and the stronger
    third-order product at the output (dB of a volt)."""
    spacing = high - low
    tones = [abs(phasor(inputs, frequency, step)) for frequency in (low, high)]
    fundamentals = [abs(phasor(outputs, frequency, step)) for frequency in (low, high)]
    products = [abs(phasor(outputs, frequency, step)) for frequency in (low - spacing, high + spacing)]
    if min(fundamentals) <= 0 or max(products) <= 0:
        raise MeasureError("a fundamental or both third-order products are missing")
    power = available_dbm(min(tones))
    return power, 20 * math.log10(min(fundamentals)), 20 * math.log10(max(products))


def slope(points):
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise MeasureError("the levels are not distinct")
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread


# The intercept is read only where the products rise 3 dB for each dB of
# input and the fundamentals 1 dB, so a run past compression or on a noise
# floor prints no figure.
def iip3_dbm(levels):
    """levels: (input dBm, fundamental dB, product dB) at two or more input
    levels. Returns (IIP3 in dBm at the lowest level, product slope,
    fundamental slope)."""
    if len(levels) < 2:
        raise MeasureError("IIP3 needs two or more input levels")
    product_slope = slope([(power, product) for power, _, product in levels])
    fundamental_slope = slope([(power, fundamental) for power, fundamental, _ in levels])
    if abs(product_slope - 3) > 0.1 or abs(fundamental_slope - 1) > 0.03:
        raise MeasureError(f"slopes {product_slope:.3f} and {fundamental_slope:.3f} dB/dB, "
                           "not a small-signal third-order product")
    power, fundamental, product = min(levels)
    return power + (fundamental - product) / 2, product_slope, fundamental_slope
