#!/usr/bin/env python3
# ============================================================================
# model.py    Model bench: block runs, fit, real-number model
# ============================================================================

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

from deckrun import ROOT, assemble, simulate

sys.path.insert(0, str(ROOT / "benches" / "measure"))
import rnm  # noqa: E402
from rnm import MeasureError  # noqa: E402

sys.path.insert(0, str(ROOT / "rtl" / "tb"))
import ready_gain  # noqa: E402

DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "rtl" / "model" / "guava_front_rnm.sv"
SOURCES = [MODEL, ROOT / "rtl" / "model" / "guava_front_rnm_tb.sv"]
STEP_SOURCES = [MODEL, ROOT / "rtl" / "model" / "guava_front_rnm_step_tb.sv"]
READY_SOURCES = [ROOT / "rtl" / "guava_seq.sv", MODEL, ROOT / "rtl" / "tb" / "guava_seq_ready_tb.sv"]

FIT_BAND = (0.3e9, 3.0e9)
GAIN_HZ = 1.0e9
EDGE_HZ = {"low": 0.3e9, "high": 2.5e9}
TONE_LOW, TONE_HIGH = 1.00e9, 1.02e9
GAIN_LEVEL_DBM = -40.0
TWO_TONE_DBM = (-40.0, -35.0, -30.0)
STEP_PS = 2
WINDOW_NS = 50
SETTLE_HELD_NS = 100000
WAKE_EN_NS = 10


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

def run_deck(name, control=""):
    code, figures, cpu = simulate(f"model_{name}", assemble(DECKS / f"{name}.sp", control), "model:")
    print(f"{name}_cpu_s = {cpu:.2f}")
    if code != 0:
        raise MeasureError(f"the {name} run failed (exit {code}), see model_{name}.log")
    return figures


def figure(figures, name, deck):
    if name not in figures:
        raise MeasureError(f"the {deck} run printed no {name}, see model_{deck}.log")
    return float(figures[name])


def curve(path, column, center=0.0):
    table = rnm.read_table(path, column + 1, rows_needed=8)
    return rnm.fit_curve([row[0] - center for row in table], [row[column] for row in table])


# wrdata gives the swept gate, the current, the gate again and RF_OUT
def surface(path, center):
    table = rnm.read_table(path, 4, rows_needed=16)
    return rnm.fit_surface([(row[0], row[3] - center, row[1]) for row in table])


def ratios(path, count):
    table = rnm.read_table(path, 3 * count, rows_needed=8)
    columns = []
    for vector in range(count):
        columns.append([(row[3 * vector], complex(row[3 * vector + 1], row[3 * vector + 2]))
                        for row in table])
    return columns


def at_frequency(points, frequency):
    for point_frequency, value in points:
        if abs(point_frequency - frequency) <= 1e-6 * frequency:
            return value
    raise MeasureError(f"the ratio table has no point at {frequency:.4g} Hz")


def product(*columns):
    return [(points[0][0], math.prod(value for _, value in points)) for points in zip(*columns)]


def in_band(points):
    selected = [(f, value) for f, value in points if FIT_BAND[0] <= f <= FIT_BAND[1]]
    if len(selected) < 6:
        raise MeasureError("the ratio table does not cover the fit band")
    return selected


def block_parameters(folder):
    small = run_deck("small_signal")
    rf_in_op = figure(small, "rf_in_op_v", "small_signal")
    rf_out_op = figure(small, "rf_out_op_v", "small_signal")
    gain_tr = {"": figure(small, "gain_tr_db", "small_signal")}
    for edge in EDGE_HZ:
        gain_tr[edge] = figure(small, f"gain_tr_{edge}_db", "small_signal")
    gain_settle_tr = figure(small, "gain_settle_tr_db", "small_signal")
    y_out = complex(figure(small, "y_out_re", "small_signal"),
                    figure(small, "y_out_im", "small_signal"))

    run_deck("curves", f"set rf_in_op = {rf_in_op!r}\nset rf_out_op = {rf_out_op!r}")
    wake = run_deck("wake")
    start_ns = figure(wake, "start_ns", "wake")
    rf_out_pd = figure(wake, "rf_out_pd_v", "wake")

    # Transfer curves
    input_x = curve(folder / "input_source.txt", 1, rf_in_op)
    input_i = curve(folder / "input_source.txt", 3, rf_in_op)
    gate_x = curve(folder / "input_gate.txt", 1)
    gate_i = curve(folder / "input_gate.txt", 3)
    driver = curve(folder / "driver.txt", 1)
    auxiliary = curve(folder / "auxiliary.txt", 1)
    follower = curve(folder / "follower.txt", 1)
    combiner = surface(folder / "combiner.txt", rf_out_op)

    # M1's gate current reaches RF_IN and X alike, so their ratio is R_L
    if gate_i[1] == 0:
        raise MeasureError("the gate sweep of M1 moves no current")
    r_l = -gate_x[1] / gate_i[1]
    g_m1 = input_x[1] / r_l
    g_input = -input_i[1]
    if r_l <= 0 or g_m1 <= 0 or g_input <= g_m1:
        raise MeasureError(f"input stage curves out of sense: R_L {r_l:.4g}, "
                           f"g_m1' {g_m1:.4g}, input conductance {g_input:.4g}")

    # Node ratios with RF_OUT held
    h_in, h_x, k_x, h_d, k_y, k_a, y_in = ratios(folder / "ratios.txt", 7)
    a1, f_x = rnm.fit_pole(in_band(h_x))
    a_d, f_zd, f_pd, f_y = rnm.fit_lead(in_band([(f, -value) for f, value in h_d]))

    # Gate couplings through the gate resistors, then each path with the
    # switches closed against the same path with SETTLE low: RF_IN to G2,
    # the source to G4 and G4 to G3
    couplings = ratios(folder / "ratios_coupling.txt", 3)
    settled = ratios(folder / "ratios_settle.txt", 3)
    paths = (product(h_in, k_a), product(h_in, h_x, k_x), product(h_d, k_y))
    taus = {}
    for gate, coupling, held, normal in zip("AXY", couplings, settled, paths):
        taus[f"coupling_gain_{gate.lower()}"], taus[f"TAU_G{gate}"] = rnm.fit_high_pass(coupling)
        relative = [(f, value / at_frequency(normal, f)) for f, value in held]
        low, high, tau, error = rnm.fit_settle(relative)
        taus.update({f"KL_S{gate}": low, f"KH_S{gate}": high, f"TAU_S{gate}": tau,
                     f"settle_fit_error_{gate.lower()}": error})

    # The voltage gains are the RF node ratios, and each curve lends its
    # square and cubic in proportion. VB1 follows RF_IN by about 2% above
    # 20 MHz, so A1 at RF is below the slope of the DC curve. The terms of
    # the current drawn from RF_OUT in RF_OUT alone are M3's own terms in
    # its v_gs = -v_out and the rest, which the model carries apart.
    parameters = {
        "R_B": 1 / (g_input - g_m1),
        "G_M1": g_m1,
        "C_IN": at_frequency(y_in, GAIN_HZ).imag / (2 * math.pi * GAIN_HZ),
        "A2_RF": -input_i[2],
        "A3_RF": -input_i[3],
        "A1": a1,
        "F_X": f_x,
        "A2_IN": input_x[2] * a1 / input_x[1],
        "A3_IN": input_x[3] * a1 / input_x[1],
        "K_X": abs(at_frequency(k_x, GAIN_HZ)),
        "A_D": a_d,
        "A2_D": driver[2] * a_d / -driver[1],
        "A3_D": driver[3] * a_d / -driver[1],
        "F_ZD": f_zd,
        "F_PD": f_pd,
        "F_Y": f_y,
        "K_Y": abs(at_frequency(k_y, GAIN_HZ)),
        "K_A": abs(at_frequency(k_a, GAIN_HZ)),
        "G_M2": -auxiliary[1],
        "A2_M2": -auxiliary[2],
        "A3_M2": -auxiliary[3],
        "A11_M2": -combiner[(1, 1)],
        "A12_M2": -combiner[(1, 2)],
        "A21_M2": -combiner[(2, 1)],
        "G_M3": follower[1],
        "A2_M3": follower[2],
        "A3_M3": follower[3],
        "G_OUT": y_out.real,
        "A2_OUT": -combiner[(0, 2)] + follower[2],
        "A3_OUT": -combiner[(0, 3)] - follower[3],
        "C_OUT": y_out.imag / (2 * math.pi * GAIN_HZ),
        "V_OUT_OP": rf_out_op,
        "V_OUT_PD": rf_out_pd,
        "T_WAKE": start_ns * 1e-9,
    }
    parameters.update({name: value for name, value in taus.items() if name[:3] in ("TAU", "KL_", "KH_")})
    report = {
        "r_l_ohm": r_l,
        "a1_dc": input_x[1],
        "a_d_dc": -driver[1],
        "h_in_1g": abs(at_frequency(h_in, GAIN_HZ)),
    }
    report.update({name: value for name, value in taus.items() if name not in parameters})
    return parameters, report, gain_tr, gain_settle_tr


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def write_parameters(folder, parameters, instance="guava_front_rnm_tb.dut"):
    lines = ["`timescale 1ps / 1fs", "module guava_front_rnm_params;"]
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        lines.append(f"    defparam {instance}.{name} = {value!r};")
    lines += ["endmodule", ""]
    path = folder / f"{instance.split('.')[0]}_params.sv"
    path.write_text("\n".join(lines))
    return path


def icarus(folder, name, top, sources, settings, workdir=None):
    """Builds and runs one bench with the parameter module, and returns its
    standard output"""
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top, "-s", "guava_front_rnm_params"]
    command += [f"-P{top}.{key}={value!r}" for key, value in settings.items()]
    command += [str(path) for path in sources]
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        if subprocess.call(command, stdout=stream, stderr=subprocess.STDOUT) != 0:
            raise MeasureError(f"iverilog failed, see {log.name}")
        result = subprocess.run(["vvp", "-n", str(image)], cwd=workdir or folder, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL, timeout=300)
        stream.write(result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"vvp failed (exit {result.returncode}), see {log.name}")
    return result.stdout


def amplitude(dbm):
    return math.sqrt(8 * rnm.SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


def run_model(folder, parameter_file, name, tones, level_dbm, vdd, settle_ns=None, tone=TONE_LOW):
    settings = {"TONES": tones, "AMPLITUDE": amplitude(level_dbm), "VDD_LEVEL": vdd,
                "STEP_PS": STEP_PS, "WINDOW_NS": WINDOW_NS,
                "TONE_1": tone, "TONE_2": TONE_HIGH}
    if settle_ns is not None:
        settings["SETTLE_NS"] = settle_ns
    output = icarus(folder, name, "guava_front_rnm_tb", SOURCES + [parameter_file], settings)
    return rnm.read_samples(output)


def run_step(folder, parameter_file, settings):
    output = icarus(folder, "model_step", "guava_front_rnm_step_tb",
                    STEP_SOURCES + [parameter_file], settings)
    return rnm.read_levels(output)


def model_figures(folder, parameters, vdd):
    parameter_file = write_parameters(folder, parameters)
    step = STEP_PS * 1e-12

    inputs, outputs = run_model(folder, parameter_file, "model_gain", 1, GAIN_LEVEL_DBM, vdd)
    gain = {"": rnm.gain_db(inputs, outputs, GAIN_HZ, step)}
    for edge, frequency in EDGE_HZ.items():
        inputs, outputs = run_model(folder, parameter_file, f"model_gain_{edge}", 1, GAIN_LEVEL_DBM,
                                    vdd, tone=frequency)
        gain[edge] = rnm.gain_db(inputs, outputs, frequency, step)

    # SETTLE stays high past the record
    inputs, outputs = run_model(folder, parameter_file, "model_gain_settle", 1, GAIN_LEVEL_DBM,
                                vdd, SETTLE_HELD_NS)
    gain_settle = rnm.gain_db(inputs, outputs, GAIN_HZ, step)

    levels = []
    for level in TWO_TONE_DBM:
        inputs, outputs = run_model(folder, parameter_file, f"model_two_tone_{-level:.0f}",
                                    2, level, vdd)
        levels.append(rnm.two_tone(inputs, outputs, TONE_LOW, TONE_HIGH, step))
    iip3, product_slope, _ = rnm.iip3_dbm(levels)
    return gain, gain_settle, iip3, product_slope


# RF_IN stays at zero while EN rises, so the model moves by its own updates
def quiet_wake(folder, parameters, vdd):
    wake = parameters["T_WAKE"] * 1e9
    settings = {"VDD_LEVEL": vdd, "EN_NS": WAKE_EN_NS, "STOP_NS": WAKE_EN_NS + math.ceil(5 * wake)}
    parameter_file = write_parameters(folder, parameters, "guava_front_rnm_step_tb.dut")
    levels = run_step(folder, parameter_file, settings)
    return rnm.wake_ns(levels, WAKE_EN_NS, parameters["V_OUT_PD"], parameters["V_OUT_OP"])


# guava_seq around the model with this corner's parameters. The bench sets
# the model's wake-up time from its own parameter.
def ready_loop(folder, parameters, vdd):
    run = folder / "ready"
    run.mkdir(exist_ok=True)
    others = {name: value for name, value in parameters.items() if name != "T_WAKE"}
    parameter_file = write_parameters(run, others, "guava_seq_ready_tb.front")
    settings = {"T_WAKE_NS": parameters["T_WAKE"] * 1e9, "VDD_LEVEL": vdd}
    icarus(run, "model_ready", "guava_seq_ready_tb", READY_SOURCES + [parameter_file], settings)
    try:
        ready_ns, gain_ready, gain_final = ready_gain.measure(run / "ready_samples.txt")
    except ready_gain.SampleError as error:
        raise MeasureError(f"READY loop: {error}")
    return ready_ns, abs(gain_ready - gain_final)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

UNITS = {"R_B": ("r_b_ohm", 1), "G_M1": ("g_m1_ms", 1e3), "C_IN": ("c_in_ff", 1e15),
         "A2_RF": ("a2_rf_ma", 1e3), "A3_RF": ("a3_rf_ma", 1e3),
         "A1": ("a1", 1), "F_X": ("f_x_ghz", 1e-9), "A2_IN": ("a2_in", 1), "A3_IN": ("a3_in", 1),
         "K_X": ("k_x", 1), "A_D": ("a_d", 1), "A2_D": ("a2_d", 1), "A3_D": ("a3_d", 1),
         "F_ZD": ("f_zd_ghz", 1e-9), "F_PD": ("f_pd_ghz", 1e-9), "F_Y": ("f_y_ghz", 1e-9),
         "K_Y": ("k_y", 1), "K_A": ("k_a", 1), "G_M2": ("g_m2_ms", 1e3),
         "A2_M2": ("a2_m2_ma", 1e3), "A3_M2": ("a3_m2_ma", 1e3), "A11_M2": ("a11_m2_ma", 1e3),
         "A12_M2": ("a12_m2_ma", 1e3), "A21_M2": ("a21_m2_ma", 1e3), "G_M3": ("g_m3_ms", 1e3),
         "A2_M3": ("a2_m3_ma", 1e3), "A3_M3": ("a3_m3_ma", 1e3),
         "G_OUT": ("g_out_ms", 1e3), "A2_OUT": ("a2_out_ma", 1e3), "A3_OUT": ("a3_out_ma", 1e3),
         "C_OUT": ("c_out_ff", 1e15),
         "V_OUT_OP": ("v_out_op", 1), "V_OUT_PD": ("v_out_pd", 1), "T_WAKE": ("t_wake_ns", 1e9),
         "TAU_GA": ("tau_ga_ns", 1e9), "TAU_GX": ("tau_gx_ns", 1e9), "TAU_GY": ("tau_gy_ns", 1e9),
         "TAU_SA": ("tau_sa_ps", 1e12), "TAU_SX": ("tau_sx_ps", 1e12), "TAU_SY": ("tau_sy_ps", 1e12),
         "KL_SA": ("kl_sa", 1), "KH_SA": ("kh_sa", 1), "KL_SX": ("kl_sx", 1),
         "KH_SX": ("kh_sx", 1), "KL_SY": ("kl_sy", 1), "KH_SY": ("kh_sy", 1)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        parameters, report, gain_tr, gain_settle_tr = block_parameters(folder)
        for name, value in parameters.items():
            label, scale = UNITS[name]
            print(f"{label} = {value * scale:.6g}")
        for label, value in report.items():
            print(f"{label} = {value:.6g}")
        gain, gain_settle, iip3, product_slope = model_figures(folder, parameters, vdd)
        wake = quiet_wake(folder, parameters, vdd)
        ready_ns, ready_error = ready_loop(folder, parameters, vdd)
    except MeasureError as error:
        print(f"model: {error}")
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    print(f"im3_slope = {product_slope:.4f}")
    print(f"gain_tr_db = {gain_tr['']:.4f}")
    print(f"gain_db = {gain['']:.4f}")
    print(f"gain_error_db = {abs(gain[''] - gain_tr['']):.4f}")
    for edge in EDGE_HZ:
        print(f"gain_tr_{edge}_db = {gain_tr[edge]:.4f}")
        print(f"gain_{edge}_db = {gain[edge]:.4f}")
        print(f"gain_error_{edge}_db = {abs(gain[edge] - gain_tr[edge]):.4f}")
    print(f"gain_settle_tr_db = {gain_settle_tr:.4f}")
    print(f"gain_settle_db = {gain_settle:.4f}")
    print(f"gain_settle_error_db = {abs(gain_settle - gain_settle_tr):.4f}")
    print(f"iip3_dbm = {iip3:.3f}")
    print(f"wake_tr_ns = {parameters['T_WAKE'] * 1e9:.2f}")
    print(f"wake_ns = {wake:.2f}")
    print(f"ready_ns = {ready_ns:.2f}")
    print(f"ready_gain_error_db = {ready_error:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
