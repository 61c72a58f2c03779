#!/usr/bin/env python3
# ============================================================================
# run_model.py    Known-answer tests of the model bench measurements
# ============================================================================

import cmath
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from caselist import compare, tally

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "measure"))

import model  # noqa: E402
import rnm  # noqa: E402
from rnm import MeasureError  # noqa: E402


# ----------------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------------

# Each line is a key and its words: kind, expect NAME VALUE TOLERANCE,
# expect-fail, and the settings of the kind.
def read_case(path):
    case = {"expect": {}, "fail": False, "settings": {}, "lines": []}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "expect" and len(words) == 4:
            case["expect"][words[1]] = (float(words[2]), float(words[3]))
        elif words[0] == "expect-fail":
            case["fail"] = True
        elif words[0] == "row":
            case["lines"].append(" ".join(words[1:]))
        else:
            case["settings"][words[0]] = words[1:]
    return case


def numbers(case, key):
    return [float(word) for word in case["settings"][key]]


# ----------------------------------------------------------------------------
# Kinds
# ----------------------------------------------------------------------------

def curve_case(case, folder):
    """A table written as the bench's sweeps are, from a polynomial about a
    centre, or rows given as they stand"""
    table = folder / "curve.txt"
    if case["lines"]:
        table.write_text("\n".join(case["lines"]) + "\n")
    elif "polynomial" in case["settings"]:
        coefficients = numbers(case, "polynomial")
        center = numbers(case, "center")[0] if "center" in case["settings"] else 0.0
        low, high, step = numbers(case, "sweep")
        rows = []
        for index in range(round((high - low) / step) + 1):
            x = low + index * step
            y = sum(c * x ** power for power, c in enumerate(coefficients))
            rows.append(f" {x + center:.10e}  {y:.10e} ")
        table.write_text("\n".join(rows) + "\n")
    center = numbers(case, "center")[0] if "center" in case["settings"] else 0.0
    fit = model.curve(table, 1, center)
    return {"a1": fit[1], "a2": fit[2], "a3": fit[3]}


def surface_case(case, folder):
    """A table written as the bench's two-source sweep is (gate, current,
    gate, RF_OUT), from terms 'i j c' of c x^i y^j about a centre of RF_OUT,
    or rows given as they stand"""
    table = folder / "surface.txt"
    center = numbers(case, "center")[0] if "center" in case["settings"] else 0.0
    if case["lines"]:
        table.write_text("\n".join(case["lines"]) + "\n")
    else:
        words = numbers(case, "terms")
        terms = [(round(words[k]), round(words[k + 1]), words[k + 2]) for k in range(0, len(words), 3)]
        gate_low, gate_high, gate_step = numbers(case, "sweep_gate")
        out_low, out_high, out_step = numbers(case, "sweep_out")
        rows = []
        for outer in range(round((out_high - out_low) / out_step) + 1):
            y = out_low + outer * out_step
            for inner in range(round((gate_high - gate_low) / gate_step) + 1):
                x = gate_low + inner * gate_step
                value = sum(c * x ** i * y ** j for i, j, c in terms)
                rows.append(f" {x:.10e}  {value:.10e}  {x:.10e}  {y + center:.10e} ")
        table.write_text("\n".join(rows) + "\n")
    fit = model.surface(table, center)
    return {f"c{i}{j}": fit[(i, j)] for i, j in ((1, 0), (2, 0), (1, 1), (1, 2), (2, 1), (0, 2), (0, 3))}


def response(case, frequency):
    gain = numbers(case, "gain")[0]
    s = 2j * math.pi * frequency
    value = complex(gain)
    for zero in numbers(case, "zeros") if "zeros" in case["settings"] else []:
        value *= 1 + s / (2 * math.pi * zero)
    for pole in numbers(case, "poles") if "poles" in case["settings"] else []:
        value /= 1 + s / (2 * math.pi * pole)
    for corner in numbers(case, "high_pass") if "high_pass" in case["settings"] else []:
        value *= (s / (2 * math.pi * corner)) / (1 + s / (2 * math.pi * corner))
    for low, high, corner in [numbers(case, "shelf")] if "shelf" in case["settings"] else []:
        value *= (low + s / (2 * math.pi * corner) * high) / (1 + s / (2 * math.pi * corner))
    for pair in [numbers(case, "resonance")] if "resonance" in case["settings"] else []:
        natural, quality = pair
        w = 2 * math.pi * natural
        value /= 1 + s / (w * quality) + (s / w) ** 2
    return value


def ratio_case(case, folder):
    """A ratio table as wrdata writes it (frequency, real, imaginary), 20
    points a decade over the span (by default the bench's 0.1 GHz to 10 GHz),
    or rows given as they stand"""
    table = folder / "ratio.txt"
    if case["lines"]:
        table.write_text("\n".join(case["lines"]) + "\n")
    elif "gain" in case["settings"]:
        low, high = numbers(case, "span") if "span" in case["settings"] else (1e8, 1e10)
        count = round(20 * math.log10(high / low))
        rows = []
        for k in range(count + 1):
            frequency = low * 10 ** (k / 20)
            value = response(case, frequency)
            rows.append(f" {frequency:.10e}  {value.real:.10e}  {value.imag:.10e} ")
        table.write_text("\n".join(rows) + "\n")
    (points,) = model.ratios(table, 1)
    kind = case["settings"]["kind"][0]
    if kind == "coupling":
        gain, tau = rnm.fit_high_pass(points)
        return {"gain": gain, "tau_ns": tau * 1e9}
    if kind == "settle":
        low, high, tau, error = rnm.fit_settle(points)
        return {"low": low, "high": high, "tau_ps": tau * 1e12, "error": error}
    if kind == "pole":
        gain, pole = rnm.fit_pole(model.in_band(points))
        return {"gain": gain, "pole_ghz": pole * 1e-9}
    gain, zero, lead, second = rnm.fit_lead(model.in_band(points))
    return {"gain": gain, "zero_ghz": zero * 1e-9, "lead_ghz": lead * 1e-9,
            "second_ghz": second * 1e-9}


def synthetic_samples(case, level_dbm, tones):
    """Source and output records of a memoryless cubic, or of set fundamental
    and product gains that scale as the source and its cube"""
    amplitude = model.amplitude(level_dbm)
    step = model.STEP_PS * 1e-12
    count = round(model.WINDOW_NS * 1e-9 / step)
    frequencies = numbers(case, "tones") if "tones" in case["settings"] else [model.TONE_LOW, model.TONE_HIGH]
    frequencies = frequencies[:tones]
    inputs, outputs = [], []
    cubic = numbers(case, "cubic") if "cubic" in case["settings"] else None
    products = numbers(case, "products") if "products" in case["settings"] else None
    for index in range(count):
        t = index * step
        source = sum(amplitude * math.sin(2 * math.pi * f * t) for f in frequencies)
        if cubic:
            output = cubic[0] * source + cubic[1] * source ** 3
        else:
            linear, lower, upper, power = products
            output = linear * source
            if tones > 1:
                low, high = frequencies
                spacing = high - low
                output += lower * amplitude ** power * math.sin(2 * math.pi * (low - spacing) * t)
                output += upper * amplitude ** power * math.sin(2 * math.pi * (high + spacing) * t)
        inputs.append(source)
        outputs.append(0.4 + output)
    lines = [f"sample {i} {a:.15e} {b:.15e}" for i, (a, b) in enumerate(zip(inputs, outputs))]
    return "\n".join(lines)


def tones_case(case, folder):
    step = model.STEP_PS * 1e-12
    if case["lines"]:
        inputs, outputs = rnm.read_samples("\n".join(case["lines"]))
        return {"gain_db": rnm.gain_db(inputs, outputs, model.GAIN_HZ, step)}
    levels = numbers(case, "levels")
    inputs, outputs = rnm.read_samples(synthetic_samples(case, levels[0], 1))
    figures = {"gain_db": rnm.gain_db(inputs, outputs, model.GAIN_HZ, step)}
    low, high = numbers(case, "tones") if "tones" in case["settings"] else (model.TONE_LOW, model.TONE_HIGH)
    measured = []
    for level in levels:
        inputs, outputs = rnm.read_samples(synthetic_samples(case, level, 2))
        measured.append(rnm.two_tone(inputs, outputs, low, high, step))
    figures["iip3_dbm"], figures["im3_slope"], _ = rnm.iip3_dbm(measured)
    return figures


def rnm_case(case, folder):
    """The model itself in Icarus with set parameters"""
    parameters = {name[6:]: float(values[0]) for name, values in case["settings"].items()
                  if name.startswith("param.")}
    vdd = numbers(case, "vdd")[0] if "vdd" in case["settings"] else 1.2
    gain, gain_settle, iip3, product_slope = model.model_figures(folder, parameters, vdd)
    return {"gain_db": gain[""], "gain_low_db": gain["low"], "gain_high_db": gain["high"],
            "gain_settle_db": gain_settle, "iip3_dbm": iip3, "im3_slope": product_slope}


def step_case(case, folder):
    """The model with a quiet input in the step bench: RF_OUT at whole
    nanoseconds, printed as rf_out_NS, and the time from EN to 90% of the
    operating level as wake_ns"""
    parameters = {name[6:]: float(values[0]) for name, values in case["settings"].items()
                  if name.startswith("param.")}
    bench = {name[3:]: float(values[0]) for name, values in case["settings"].items()
             if name.startswith("tb.")}
    parameter_file = model.write_parameters(folder, parameters, "guava_front_rnm_step_tb.dut")
    levels = model.run_step(folder, parameter_file, bench)
    figures = {f"rf_out_{time:g}": value for time, value in levels}
    if "wake" in case["settings"]:
        en_ns, low, high = numbers(case, "wake")
        figures["wake_ns"] = rnm.wake_ns(levels, en_ns, low, high)
    if "decay" in case["settings"]:
        first, second, reference = numbers(case, "decay")
        figures["decay_ratio"] = ((figures[f"rf_out_{second:g}"] - reference)
                                  / (figures[f"rf_out_{first:g}"] - reference))
    return figures


def levels_case(case, folder):
    """Level lines given as they stand, through the wake measurement"""
    en_ns, low, high = numbers(case, "wake")
    levels = rnm.read_levels("\n".join("level " + line for line in case["lines"]))
    return {"wake_ns": rnm.wake_ns(levels, en_ns, low, high)}


def bench_case(case, folder):
    """The whole bench script, which must fail on a missing input"""
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="test",
               SIGNOFF_HEADER=str(CASES / case["settings"]["header"][0]),
               SIGNOFF_NETLIST=str(CASES / case["settings"]["netlist"][0]))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT,
                            env=env, capture_output=True, text=True, timeout=600,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise MeasureError(f"exit {result.returncode}")
    return {}


KINDS = {"curve": curve_case, "surface": surface_case, "pole": ratio_case, "lead": ratio_case,
         "coupling": ratio_case, "settle": ratio_case,
         "tones": tones_case, "rnm": rnm_case, "step": step_case, "levels": levels_case,
         "bench": bench_case}


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def check(path):
    case = read_case(path)
    kind = case["settings"].get("kind", [""])[0]
    if kind not in KINDS:
        return [f"unknown kind '{kind}'"]
    if not (case["expect"] or case["fail"]):
        return ["no expectation in the file"]

    with tempfile.TemporaryDirectory() as folder:
        try:
            figures = KINDS[kind](case, Path(folder))
        except MeasureError as error:
            if case["fail"]:
                return []
            return [f"refused: {error}"]
        except Exception as error:
            return [f"crashed: {type(error).__name__}: {error}"]
    if case["fail"]:
        return [f"expected a failure, got {figures}"]
    return compare(figures, case["expect"])


def main():
    cases = sorted(CASES.glob("model_*.txt"))
    if not cases:
        print("no model test cases found")
        print("0 passed, 1 failed")
        return 1
    for tool in ("iverilog", "vvp", "ngspice"):
        if subprocess.run(["which", tool], capture_output=True).returncode != 0:
            print(f"{tool} not found")
            print("0 passed, 1 failed")
            return 1
    return tally((path.name, check(path)) for path in cases)


if __name__ == "__main__":
    sys.exit(main())
