#!/usr/bin/env python3
# ============================================================================
# ready_gain.py    Model gain at READY against its final value
# ============================================================================

import math
import sys
from pathlib import Path

LIMIT_DB = 1.0
WINDOW_PERIODS = 5


class SampleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

def read_samples(path):
    if not path.is_file():
        raise SampleError(f"{path} is missing")
    header = {}
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "#":
            pairs = words[1:]
            if len(pairs) % 2 == 0 and pairs[:1] != ["time_ns"]:
                header.update(zip(pairs[0::2], pairs[1::2]))
            continue
        if len(words) != 6:
            raise SampleError(f"{path.name} line {number}: {line.strip()!r}")
        try:
            time = float(words[0])
            rf_in, rf_out = float(words[4]), float(words[5])
        except ValueError:
            raise SampleError(f"{path.name} line {number}: {line.strip()!r}")
        if not (math.isfinite(rf_in) and math.isfinite(rf_out)):
            raise SampleError(f"{path.name} line {number}: a value is not finite")
        rows.append((time, words[1], words[2], rf_in, rf_out))

    try:
        tone = float(header["tone_hz"])
        step = float(header["step_ps"]) * 1e-3
    except (KeyError, ValueError):
        raise SampleError(f"{path.name} gives no tone_hz and step_ps")
    if len(rows) < 2:
        raise SampleError(f"{path.name} holds no samples")
    for index in range(1, len(rows)):
        if abs(rows[index][0] - rows[index - 1][0] - step) > 1e-3 * step + 1e-6:
            raise SampleError(f"{path.name}: samples off the {step} ns grid at {rows[index][0]} ns")
    return tone, step, rows


def first_rise(rows, column, start):
    for index in range(max(start, 1), len(rows)):
        if rows[index - 1][column] == "0" and rows[index][column] == "1":
            return index
    return None


# ----------------------------------------------------------------------------
# Gain over whole periods
# ----------------------------------------------------------------------------

# Each sample is differenced with the one half a period earlier, which
# doubles the tone and turns a linear drift of the output's DC level into a
# constant that the whole-period sum rejects.
def window_gain(rows, last, per_period, tone, step):
    count = WINDOW_PERIODS * per_period
    lag = per_period // 2
    first = last - count + 1
    if first - lag < 0:
        raise SampleError("the gain window starts before the first sample")
    sums = [0.0, 0.0, 0.0, 0.0]
    for index in range(first, last + 1):
        phase = 2.0 * math.pi * tone * rows[index][0] * 1e-9
        source = rows[index][3] - rows[index - lag][3]
        output = rows[index][4] - rows[index - lag][4]
        sums[0] += source * math.cos(phase)
        sums[1] += source * math.sin(phase)
        sums[2] += output * math.cos(phase)
        sums[3] += output * math.sin(phase)
    source_power = sums[0] ** 2 + sums[1] ** 2
    output_power = sums[2] ** 2 + sums[3] ** 2
    if source_power == 0.0:
        raise SampleError("no tone at RF_IN")
    if output_power == 0.0:
        raise SampleError("no tone at RF_OUT")
    return 20.0 * math.log10(2.0 * math.sqrt(output_power / source_power))


def measure(path):
    tone, step, rows = read_samples(path)
    per_period = 1.0 / (tone * step * 1e-9)
    if abs(per_period - round(per_period)) > 1e-6 or round(per_period) % 2:
        raise SampleError(f"{path.name}: the step is not an even fraction of the tone's period")
    per_period = round(per_period)

    en_rise = first_rise(rows, 1, 1)
    if en_rise is None:
        raise SampleError(f"{path.name}: EN never rises")
    ready_rise = first_rise(rows, 2, en_rise)
    if ready_rise is None:
        raise SampleError(f"{path.name}: READY never rises after EN")
    if any(row[2] != "1" for row in rows[ready_rise:]):
        raise SampleError(f"{path.name}: READY falls again")

    # The READY window ends on the last sample before the edge
    gain_ready = window_gain(rows, ready_rise - 1, per_period, tone, step)
    gain_final = window_gain(rows, len(rows) - 1, per_period, tone, step)
    ready_ns = rows[ready_rise][0] - rows[en_rise][0]
    return ready_ns, gain_ready, gain_final


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main(arguments):
    if not arguments:
        print("usage: ready_gain.py NAME=SAMPLES ...", file=sys.stderr)
        return 1
    worst = None
    failures = 0
    for argument in arguments:
        name, _, path = argument.partition("=")
        if not name or not path:
            print(f"ready gain: {argument!r} is not NAME=SAMPLES", file=sys.stderr)
            return 1
        try:
            ready_ns, gain_ready, gain_final = measure(Path(path))
        except SampleError as error:
            print(f"ready gain: {error}", file=sys.stderr)
            return 1
        error_db = abs(gain_ready - gain_final)
        print(f"{name}_ready_ns = {ready_ns:.3f}")
        print(f"{name}_gain_ready_db = {gain_ready:.4f}")
        print(f"{name}_gain_final_db = {gain_final:.4f}")
        print(f"{name}_gain_error_db = {error_db:.4f}")
        if error_db > LIMIT_DB:
            failures += 1
            print(f"FAIL {name}: gain at READY {error_db:.3f} dB from its final value")
        if worst is None or error_db > worst:
            worst = error_db
    print(f"gain_error_db = {worst:.4f}")
    print(f"ready_failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
