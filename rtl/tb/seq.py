#!/usr/bin/env python3
# ============================================================================
# seq.py    Builds and runs the sequencer benches in Icarus
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
RTL = ROOT / "rtl" / "guava_seq.sv"
MODEL = ROOT / "rtl" / "model" / "guava_front_rnm.sv"
BENCHES = ROOT / "rtl" / "tb"
FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9.]+)$")

WAKE_CYCLES = os.environ.get("SEQ_WAKE_CYCLES", "10")
SETTLE_CYCLES = os.environ.get("SEQ_SETTLE_CYCLES", "6")

# The READY runs take the model's default parameters with two wake-up
# times, EN to 90% of its bias: a typical one, and the specification's
# start-up limit, the slowest that the analog side may take. The model
# bench runs the same bench with each corner's fitted parameters.
WAKE_TIMES_NS = {"typical": 60.0, "slowest": 200.0}
COUNTS = ("en_edges", "reset_edges", "ready_edges", "settle_edges", "windows")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def build(top, sources, folder, parameters=()):
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image),
               "-P", f"{top}.WAKE_CYCLES={WAKE_CYCLES}",
               "-P", f"{top}.SETTLE_CYCLES={SETTLE_CYCLES}"]
    for name, value in parameters:
        command += ["-P", f"{top}.{name}={value}"]
    result = subprocess.run(command + [str(path) for path in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return image


def figures_in(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run(image, folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (folder / f"{image.stem}.log").write_text(output)
    for line in output.splitlines():
        if line.startswith("FAIL") or line.startswith("guava_seq_reset_tb."):
            print(line)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {image.name}:\n{output[-2000:]}")

    figures = figures_in(output)
    for name in names:
        if name not in figures:
            raise BenchError(f"{image.name} printed no {name}")
    return figures


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq-tb")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        for source in (RTL, MODEL):
            if not source.is_file():
                raise BenchError(f"{source.relative_to(ROOT)} is missing")

        image = build("guava_seq_tb", [RTL, BENCHES / "guava_seq_tb.sv"], folder)
        bench = run(image, folder / "bench", ("checks", "failures") + COUNTS)

        image = build("guava_seq_reset_tb", [RTL, BENCHES / "guava_seq_reset_tb.sv"], folder)
        reset = run(image, folder / "reset", ("reset_samples", "unknowns"))
        if reset["reset_samples"] < 1:
            raise BenchError("the reset test took no sample")

        runs = []
        for name, wake_ns in WAKE_TIMES_NS.items():
            image = build("guava_seq_ready_tb", [RTL, MODEL, BENCHES / "guava_seq_ready_tb.sv"],
                          folder, [("T_WAKE_NS", wake_ns)])
            image = image.rename(folder / f"guava_seq_ready_{name}.vvp")
            run(image, folder / name, ())
            runs.append(f"{name}={folder / name / 'ready_samples.txt'}")

        result = subprocess.run([sys.executable, str(BENCHES / "ready_gain.py")] + runs,
                                capture_output=True, text=True)
        print(result.stdout, end="")
        if result.returncode != 0:
            raise BenchError(f"the READY gain measurement failed:\n{result.stderr}")
        ready = figures_in(result.stdout)
        if "ready_failures" not in ready:
            raise BenchError("the READY gain measurement printed no ready_failures")
    except BenchError as error:
        print(f"seq: {error}", file=sys.stderr)
        return 1

    for name in COUNTS:
        print(f"bench_{name} = {bench[name]:.0f}")
    print(f"bench_checks = {bench['checks']:.0f}")
    print(f"bench_failures = {bench['failures']:.0f}")
    print(f"reset_samples = {reset['reset_samples']:.0f}")
    print(f"checks = {bench['checks'] + len(WAKE_TIMES_NS):.0f}")
    print(f"failures = {bench['failures'] + ready['ready_failures']:.0f}")
    print(f"unknowns = {reset['unknowns']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
