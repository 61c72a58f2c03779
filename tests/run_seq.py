#!/usr/bin/env python3
# ============================================================================
# run_seq.py    Known-answer tests of the sequencer benches
# ============================================================================

import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from caselist import compare, figures_in, tally

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "rtl" / "tb"
RTL = ROOT / "rtl" / "guava_seq.sv"

# Self-checking bench and reset test on planted copies of the RTL
PLANTED = {
    "clean":                 {"failures": (0, 0), "unknowns": (0, 0)},
    "seq_ready_unreset.patch": {"unknowns": (150, 0)},
    "seq_clear_assign.patch":  {"unknowns": (284, 0)},
    "seq_ready_early.patch":   {"failures": "some"},
    "seq_settle_late.patch":   {"failures": "some"},
}


# ----------------------------------------------------------------------------
# READY gain cases
# ----------------------------------------------------------------------------

def directives(path):
    case = {"runs": [], "expect": {}, "fail": False}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0] == "#":
            continue
        if words[0] == "run" and len(words) >= 2:
            settings = dict(word.split("=", 1) for word in words[2:])
            case["runs"].append((words[1], settings))
        elif words[0] == "expect" and len(words) == 4:
            case["expect"][words[1]] = (float(words[2]), float(words[3]))
        elif words[0] == "expect-fail":
            case["fail"] = True
        else:
            raise ValueError(f"unknown directive {line!r}")
    return case


# A tone through a gain that steps once, on the grid that the ready bench
# writes. Gain is 2 Vout/Vs, so the output carries half of it.
def write_samples(path, settings):
    value = lambda name, default: float(settings.get(name, default))
    tone, step_ps = value("tone_hz", 1e9), int(value("step_ps", 25))
    en_ns, ready_ns = value("en_ns", 10), value("ready_ns", 230)
    fall_ns, stop_ns = value("fall_ns", 1e9), value("stop_ns", 400)
    switch_ns = value("switch_ns", 1e9)
    before, after = value("gain_before", 4), value("gain_after", 4)
    amplitude, drift, phase = value("amplitude", 1e-3), value("drift", 0), value("phase", 0)
    garble, drop = int(value("garble", -1)), int(value("drop", -1))

    lines = [f"# tone_hz {tone:.6e} step_ps {step_ps} t_wake_ns 0",
             "# time_ns en ready settle rf_in rf_out"]
    for k in range(int(stop_ns * 1000 / step_ps)):
        if k == drop:
            continue
        time = k * step_ps * 1e-3
        angle = 2 * math.pi * tone * time * 1e-9
        gain = before if time < switch_ns else after
        rf_in = amplitude * math.sin(angle)
        rf_out = 0.4 + drift * time + gain / 2 * amplitude * math.sin(angle + phase)
        en = int(time >= en_ns)
        ready = int(ready_ns <= time < fall_ns)
        settle = int(time < ready_ns)
        line = f"{time:.3f} {en} {ready} {settle} {rf_in:.9e} {rf_out:.9e}"
        lines.append(line[:20] if k == garble else line)
    path.write_text("\n".join(lines) + "\n")


def check_ready(path):
    case = directives(path)
    if not (case["runs"] and (case["expect"] or case["fail"])):
        return ["no run or no expectation in the file"]
    with tempfile.TemporaryDirectory() as folder:
        arguments = []
        for name, settings in case["runs"]:
            samples = Path(folder) / f"{name}.txt"
            if "missing" not in settings:
                write_samples(samples, settings)
            arguments.append(f"{name}={samples}")
        result = subprocess.run([sys.executable, str(BENCHES / "ready_gain.py")] + arguments,
                                capture_output=True, text=True)

    figures = figures_in(result.stdout)
    if case["fail"]:
        if result.returncode == 0 or "ready_failures" in figures:
            return [f"expected a failure, got exit {result.returncode} and {figures}"]
        return []
    problems = [] if result.returncode == 0 else [f"exit code {result.returncode}: {result.stderr.strip()}"]
    return problems + compare(figures, case["expect"])


# ----------------------------------------------------------------------------
# Planted copies
# ----------------------------------------------------------------------------

def run_bench(top, source, folder):
    image = Path(folder) / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image),
                            str(source), str(BENCHES / f"{top}.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        return None
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return figures_in(result.stdout) if result.returncode == 0 else None


def check_planted(name, expect):
    with tempfile.TemporaryDirectory() as folder:
        source = Path(folder) / "rtl" / "guava_seq.sv"
        source.parent.mkdir()
        shutil.copy(RTL, source)
        if name != "clean":
            patch = subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / name)],
                                   cwd=folder, capture_output=True, text=True)
            if patch.returncode != 0:
                return [f"the patch does not apply: {patch.stdout}{patch.stderr}"]

        figures = {}
        for top, figure in (("guava_seq_tb", "failures"), ("guava_seq_reset_tb", "unknowns")):
            if figure in expect:
                printed = run_bench(top, source, folder)
                if printed is None:
                    return [f"{top} did not run"]
                figures.update(printed)

    problems = []
    for figure, wanted in expect.items():
        if wanted == "some":
            if figures.get(figure, 0) < 1:
                problems.append(f"{figure} = {figures.get(figure)}, expected at least 1")
        else:
            problems += compare(figures, {figure: wanted})
    return problems


def main():
    for tool in ("iverilog", "vvp", "patch"):
        if shutil.which(tool) is None:
            print(f"{tool} not found")
            print("0 passed, 1 failed")
            return 1
    cases = sorted(CASES.glob("ready_*.txt"))
    if not cases:
        print("no READY gain test cases found")
        print("0 passed, 1 failed")
        return 1
    results = [(path.name, check_ready(path)) for path in cases]
    results += [(name, check_planted(name, expect)) for name, expect in PLANTED.items()]
    return tally(results)


if __name__ == "__main__":
    sys.exit(main())
