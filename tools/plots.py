#!/usr/bin/env python3
# ============================================================================
# plots.py    Datasheet curves from signoff runs
# ============================================================================

import datetime
import json
import re
import resource
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
RUNS = Path("build/plots/runs")
OUTPUT = ROOT / "doc" / "plots"
LIMITS = ROOT / "signoff" / "guava_front.limits.toml"
CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
FOLDER = "{corner}_plot_data_1.0"

# Each run set is one signoff sim command
RUN_SETS = {
    "corners": ("signoff/guava_front.toml", ("ac", "noise"), CORNERS),
    "typ":     ("tools/guava_front-plots.toml", ("nc", "wake_curve"), ("typ",)),
}

# Band edges of the specification's rows (Hz)
BAND = (0.3e9, 2.5e9)
NF_BAND = (0.5e9, 2.5e9)
TONE = 1e9

COLOURS = {"typ": "black", "slow_hot": "tab:red", "slow_cold": "tab:blue",
           "fast_cold": "tab:cyan", "fast_hot": "tab:orange"}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def command(name):
    config, benches, corners = RUN_SETS[name]
    return ["signoff", "sim", config, *benches, "--corner", ",".join(corners),
            "--samples", "0", "--at", "plot_data=1", "-j", "2", "--out", str(RUNS / name)]


# The caption of each run is kept beside its folder, because signoff empties
# the folder itself before it runs.
def run(name):
    argv = command(name)
    print("plots: " + shlex.join(argv), flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    result = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    print(output, end="")

    netlists = next((line.split(". ", 1)[1] for line in output.splitlines()
                     if line.startswith("Not a sign-off. ")), "not reported")
    caption = {
        "command": shlex.join(argv),
        "date": datetime.date.today().isoformat(),
        "exit": result.returncode,
        "netlists": netlists,
        "cpu_s": round((after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime), 1),
        "wall_s": round(wall, 1),
    }
    (ROOT / RUNS / f"{name}.json").write_text(json.dumps(caption, indent=1) + "\n")
    return result.returncode


# ----------------------------------------------------------------------------
# Data
# ----------------------------------------------------------------------------

class MissingData(Exception):
    pass


def data_file(run_set, bench, corner, name):
    path = ROOT / RUNS / run_set / "spec" / bench / FOLDER.format(corner=corner) / name
    if not path.is_file():
        raise MissingData(f"{path.relative_to(ROOT)} is missing")
    return path


# wrdata with wr_vecnames and wr_singlescale: one line of names, then columns
def read_columns(path):
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MissingData(f"{path.relative_to(ROOT)} holds no data")
    names = lines[0].split()
    try:
        values = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MissingData(f"{path.relative_to(ROOT)}: {error}")
    if values.ndim != 2 or values.shape[1] != len(names):
        raise MissingData(f"{path.relative_to(ROOT)}: {len(names)} names against {values.shape} values")
    return {name: values[:, index] for index, name in enumerate(names)}


def caption(run_set):
    path = ROOT / RUNS / f"{run_set}.json"
    if not path.is_file():
        raise MissingData(f"{path.relative_to(ROOT)} is missing, the runs were not made")
    return json.loads(path.read_text())


def limits():
    with open(LIMITS, "rb") as stream:
        rows = tomllib.load(stream)["spec"]
    return {row["name"]: row for row in rows}


# ----------------------------------------------------------------------------
# 1 GHz gain envelope
# ----------------------------------------------------------------------------

# Same method as wake.inc: five whole periods on a 5 ps grid, each sample
# differenced with the one half a period earlier so that the bias drift of
# the wake-up turns into a constant, which the whole-period sum rejects.
def gain_envelope(time_s, source, output, grid=5e-12, periods=5, hop=1e-9):
    grid_time = numpy.arange(time_s[0], time_s[-1], grid)
    source = numpy.interp(grid_time, time_s, source)
    output = numpy.interp(grid_time, time_s, output)
    lag = int(round(0.5 / TONE / grid))
    window = int(round(periods / TONE / grid))
    grid_time = grid_time[lag:]
    source = source[lag:] - source[:-lag]
    output = output[lag:] - output[:-lag]

    phase = 2 * numpy.pi * TONE * grid_time
    sums = {}
    for name, signal in (("source", source), ("output", output)):
        for part, carrier in (("i", numpy.cos(phase)), ("q", numpy.sin(phase))):
            total = numpy.concatenate(([0.0], numpy.cumsum(signal * carrier)))
            sums[name + part] = total[window:] - total[:-window]

    step = max(1, int(round(hop / grid)))
    ends = numpy.arange(window, len(grid_time) + 1, step)
    source_power = sums["sourcei"][ends - window] ** 2 + sums["sourceq"][ends - window] ** 2
    output_power = sums["outputi"][ends - window] ** 2 + sums["outputq"][ends - window] ** 2
    if numpy.any(source_power <= 0):
        raise MissingData("no 1 GHz tone at src in the wake run")
    gain_db = 10 * numpy.log10(4 * output_power / source_power)
    return grid_time[ends - 1], gain_db


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figure(pyplot, title, xlabel, ylabel):
    fig, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.set_title(title, fontsize=11)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, color="0.85", linewidth=0.6)
    return fig, axes


def save(pyplot, fig, name):
    fig.tight_layout()
    path = OUTPUT / name
    fig.savefig(path, dpi=100)
    pyplot.close(fig)
    print(f"plots: wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def band(axes, edges, label):
    axes.axvspan(edges[0] / 1e9, edges[1] / 1e9, color="0.93", zorder=0, label=label)


def corner_curves(axes, curves, name):
    for corner in CORNERS:
        frequency, values = curves[corner]
        axes.plot(frequency / 1e9, values, color=COLOURS[corner], linewidth=1.2, label=corner)


def draw_gain(pyplot, rows, curves):
    fig, axes = figure(pyplot, "Gain 2 Vout/Vs, extracted core", "frequency (GHz)", "gain (dB)")
    band(axes, BAND, "0.3 to 2.5 GHz")
    corner_curves(axes, curves, "gain")
    axes.axhline(rows["gain"]["min"], color="tab:green", linestyle="--", linewidth=1,
                 label=f"{rows['gain']['min']} dB minimum at 1 GHz")
    axes.set_xlim(0, 5)
    axes.legend(fontsize=8, loc="lower left", ncol=2)
    save(pyplot, fig, "gain.png")


def draw_s11(pyplot, rows, curves):
    fig, axes = figure(pyplot, "Input reflection S11, extracted core", "frequency (GHz)", "S11 (dB)")
    band(axes, BAND, "0.3 to 2.5 GHz")
    corner_curves(axes, curves, "s11")
    axes.hlines(rows["s11"]["max"], BAND[0] / 1e9, BAND[1] / 1e9, color="tab:green",
                linestyle="--", linewidth=1, label=f"{rows['s11']['max']} dB maximum")
    axes.set_xlim(0, 5)
    axes.legend(fontsize=8, loc="lower right", ncol=2)
    save(pyplot, fig, "s11.png")


def draw_nf(pyplot, rows, curves):
    fig, axes = figure(pyplot, "Noise figure, extracted core", "frequency (GHz)", "NF (dB)")
    band(axes, NF_BAND, "0.5 to 2.5 GHz")
    corner_curves(axes, curves, "nf")
    axes.hlines(rows["nf"]["max"], NF_BAND[0] / 1e9, NF_BAND[1] / 1e9, color="tab:green",
                linestyle="--", linewidth=1, label=f"{rows['nf']['max']} dB maximum")
    axes.hlines(rows["nf_typ"]["max"], NF_BAND[0] / 1e9, NF_BAND[1] / 1e9, color="tab:green",
                linestyle=":", linewidth=1, label=f"{rows['nf_typ']['max']} dB at typ (stretch)")
    axes.set_xlim(0, 5)
    axes.set_ylim(2, 8)
    axes.legend(fontsize=8, loc="upper right", ncol=2)
    save(pyplot, fig, "nf.png")


def draw_rejection(pyplot, rows, frequency, rejection):
    fig, axes = figure(pyplot, "Rejection of the common-gate channel noise, typ, extracted core",
                       "frequency (GHz)", "rejection (dB)")
    band(axes, BAND, "0.3 to 2.5 GHz")
    axes.plot(frequency / 1e9, rejection, color="black", linewidth=1.2, label="typ, no mismatch")
    minimum = rows["nc_mismatch"]["min"]
    axes.plot([TONE / 1e9], [minimum], marker="^", color="tab:green", linestyle="none",
              label=f"{minimum} dB minimum at 1 GHz, 20 mismatch samples")
    axes.axhline(minimum, color="tab:green", linestyle="--", linewidth=1)
    axes.set_xlim(0, 5)
    axes.legend(fontsize=8, loc="upper right")
    save(pyplot, fig, "rejection.png")


def draw_wake(pyplot, rows, wave):
    time_ns = wave["time"] * 1e9
    vdd = numpy.mean(wave["v(vdd)"]) if "v(vdd)" in wave else 1.2
    envelope_time, gain_db = gain_envelope(wave["time"], wave["v(src)"], wave["v(rf_out)"])

    fig, (logic, gain, current) = pyplot.subplots(3, 1, sharex=True, figsize=(6.4, 4.8), dpi=100,
                                                  gridspec_kw={"height_ratios": [1.1, 1.4, 1]})
    fig.suptitle("Wake-up at typ, extracted core, EN 0.5 ns before a clock edge", fontsize=11)

    for offset, name in ((2.4, "v(en)"), (1.2, "v(settle)"), (0.0, "v(ready)")):
        logic.plot(time_ns, wave[name] / vdd + offset, linewidth=1.1, color="black")
        logic.text(-8, offset + 0.4, name[2:-1].upper(), ha="right", va="center", fontsize=8)
    logic.set_yticks([])
    logic.set_ylim(-0.3, 3.6)

    final = gain_db[-1]
    gain.plot(envelope_time * 1e9, gain_db, color="black", linewidth=1.1, label="1 GHz gain")
    gain.axhspan(final - rows["wake_gain"]["max"], final + rows["wake_gain"]["max"], color="0.9",
                 label=f"final gain +- {rows['wake_gain']['max']} dB")
    gain.axhline(rows["main"]["min"], color="tab:green", linestyle="--", linewidth=1,
                 label=f"{rows['main']['min']} dB minimum")
    gain.set_ylim(final - 12, final + 4)
    gain.set_ylabel("gain (dB)")
    gain.legend(fontsize=7, loc="lower right")

    current.plot(time_ns, -wave["i(vdd)"] * 1e3, color="black", linewidth=1.1)
    current.set_ylabel("IDD (mA)")
    current.set_xlabel("time (ns)")

    # EN and READY edges, and the latest READY that the specification allows
    threshold = vdd / 2
    t_en = time_ns[numpy.argmax(wave["v(en)"] > threshold)]
    t_ready = time_ns[numpy.argmax(wave["v(ready)"] > threshold)]
    for axes in (logic, gain, current):
        axes.grid(True, color="0.85", linewidth=0.6)
        axes.axvline(t_en, color="0.5", linewidth=0.8)
        axes.axvline(t_ready, color="0.5", linewidth=0.8)
        axes.axvline(t_en + rows["ready"]["max"], color="tab:green", linestyle="--", linewidth=1)
    logic.text(t_en + rows["ready"]["max"] + 4, 3.3, f"EN + {rows['ready']['max']} ns", fontsize=7,
               color="tab:green", va="top")
    current.set_xlim(time_ns[0], time_ns[-1])
    fig.subplots_adjust(left=0.14, right=0.97, top=0.92, bottom=0.1, hspace=0.12)
    path = OUTPUT / "wake.png"
    fig.savefig(path, dpi=100)
    pyplot.close(fig)
    print(f"plots: wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")
    return t_en, t_ready, final


# ----------------------------------------------------------------------------
# Caption file
# ----------------------------------------------------------------------------

def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def runs_document(captions, wake):
    corners = ", ".join(CORNERS)
    pictures = [
        ["gain.png", "corners", corners, "ac", "gain 2 Vout/Vs from 0.1 GHz to 5 GHz"],
        ["s11.png", "corners", corners, "ac", "S11 at the board side of C_C"],
        ["nf.png", "corners", corners, "noise", "NF from .noise, source at 290 K"],
        ["rejection.png", "typ", "typ", "nc", "rejection without mismatch"],
        ["wake.png", "typ", "typ", "wake_curve (benches/wake.py)",
         f"EN at {wake[0]:.1f} ns, READY at {wake[1]:.1f} ns, final gain {wake[2]:.2f} dB"],
    ]
    parts = [
        "# Datasheet curves",
        "",
        "This file is generated by tools/plots.py (`make plots`) together with the PNGs beside it, "
        "and is rewritten on every run. The layout picture doc/lna_core_layout.png comes from `make layout-png`.",
        "",
        "## 1 Pictures",
        "",
        "Each picture was drawn from the run set named in its row. lna_core is simulated from its extracted "
        "layout (capacitance only) and lna_bias from its schematic.",
        "",
        table(["picture", "run set", "corners", "bench", "content"], [row for row in pictures]),
        "",
        "## 2 Runs",
        "",
        "The run sets were made by these commands, with the bench parameter plot_data = 1, which only adds "
        "the curve files to each run folder. The netlists entry is signoff's own line.",
        "",
    ]
    lines = []
    for name, record in captions.items():
        lines.append([name, "`" + record["command"] + "`", record["date"], str(record["exit"]),
                      record["netlists"], f"{record['cpu_s']:.0f}", f"{record['wall_s']:.0f}"])
    parts += [table(["run set", "command", "date", "exit", "netlists", "CPU (s)", "wall (s)"], lines), ""]
    return "\n".join(parts)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def draw():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.labelsize": 9, "legend.frameon": False})

    rows = limits()
    captions = {name: caption(name) for name in RUN_SETS}
    for name, record in captions.items():
        if record["exit"] != 0:
            print(f"plots: note, run set {name} exited {record['exit']}, its rows are in its output")

    gain, s11, nf = {}, {}, {}
    for corner in CORNERS:
        columns = read_columns(data_file("corners", "ac", corner, "plot_ac.txt"))
        gain[corner] = (columns["frequency"], columns["gain"])
        s11[corner] = (columns["frequency"], columns["s11"])
        columns = read_columns(data_file("corners", "noise", corner, "plot_nf.txt"))
        nf[corner] = (columns["frequency"], columns["nf"])
    rejection = read_columns(data_file("typ", "nc", "typ", "plot_nc.txt"))
    wave = read_columns(data_file("typ", "wake_curve", "typ", "plot_wake.txt"))

    OUTPUT.mkdir(parents=True, exist_ok=True)
    draw_gain(pyplot, rows, gain)
    draw_s11(pyplot, rows, s11)
    draw_nf(pyplot, rows, nf)
    draw_rejection(pyplot, rows, rejection["frequency"], rejection["rejection"])
    wake = draw_wake(pyplot, rows, wave)
    (OUTPUT / "runs.md").write_text(runs_document(captions, wake))
    print(f"plots: wrote {(OUTPUT / 'runs.md').relative_to(ROOT)}")


def main(argv):
    steps = argv[1:] or ["run", "draw"]
    if any(step not in ("run", "draw") for step in steps):
        print("usage: plots.py [run] [draw]")
        return 2
    if "run" in steps:
        for name in RUN_SETS:
            run(name)
    if "draw" in steps:
        try:
            draw()
        except MissingData as error:
            print(f"plots: {error}")
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
