#!/usr/bin/env python3
# ============================================================================
# run_rc_record.py    Known-answer tests of the resistance record's readers
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rc-record"))

import rc_record  # noqa: E402
from caselist import tally  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNERS = rc_record.CORNERS


def refused(action):
    try:
        action()
    except rc_record.RecordError:
        return []
    return ["accepted an input it must refuse"]


def check_output():
    figures, verdicts = rc_record.read_figures((CASES / "rc_record_output.txt").read_text())
    problems = []
    for bench, name, corner, value in (("ac", "gain_db", "slow_hot", 12.54), ("ac", "s11_db", "typ", -10.49),
                                       ("noise", "nf_db", "slow_hot", 4.65)):
        found = rc_record.figure(figures, bench, name, corner)
        if found != value:
            problems.append(f"{bench}.{name} at {corner} read {found}, expected {value}")
    if rc_record.figure(figures, "noise", "nf_db", "fast_hot") is not None:
        problems.append("a figure that was not printed was read")
    if rc_record.usable(rc_record.figure(figures, "stab", "mu_min", "typ")) is not None:
        problems.append("a failed measure was read as a figure")
    if len(verdicts) != 1 or not verdicts[0].startswith("row gain"):
        problems.append(f"verdicts read as {verdicts}")
    return problems


def check_values():
    rows = rc_record.read_values(CASES / "rc_record_values.csv")
    problems = []
    if rows.get("gain", {}).get("slow_hot") != 12.54 or rows.get("gain", {}).get("unit") != "dB":
        problems.append(f"gain read as {rows.get('gain')}")
    if rows.get("nc_mismatch", {}).get("typ sample 1") != 29.4371:
        problems.append(f"nc_mismatch read as {rows.get('nc_mismatch')}")
    return problems


# Two extractions whose figures are equal at every corner but one, so that
# each target meets or misses by a known margin
def figures_with(changes):
    base = {"ac": {"gain_db": 12.5}, "noise": {"nf_db": 4.0}, "nc": {"rejection_db": 25.0}}
    figures = {extraction: {bench: {name: {corner: value for corner in CORNERS}
                                    for name, value in names.items()}
                            for bench, names in base.items()} for extraction in rc_record.EXTRACTIONS}
    for extraction, bench, name, corner, value in changes:
        if value is None:
            del figures[extraction][bench][name][corner]
        else:
            figures[extraction][bench][name][corner] = value
    return figures


def check_targets(changes, rows, expected):
    limits = {"gain": (12, None, CORNERS), "nf_typ": (None, 3.5, ["typ"])}
    results = rc_record.targets(rows, figures_with(changes), limits)
    met = [result[1] for result in results]
    if met != expected:
        return [f"targets read {met}, expected {expected}: {[result[2] for result in results]}"]
    return []


# nf_typ is met at fast_cold only, which is not its corner, and is lost there
ROWS_KEPT = {"c": {"gain": {corner: 12.5 for corner in CORNERS},
                   "nf_typ": dict({corner: 3.9 for corner in CORNERS}, fast_cold=3.3)},
             "rc": {"gain": {corner: 12.4 for corner in CORNERS},
                    "nf_typ": {corner: 5.0 for corner in CORNERS}}}
ROWS_LOST = {"c": {"gain": {corner: 12.5 for corner in CORNERS}},
             "rc": {"gain": dict({corner: 12.4 for corner in CORNERS}, fast_hot=11.9)}}


def main():
    checks = [
        ("rc_record_output.txt", check_output),
        ("rc_record_output_garbled.txt",
         lambda: refused(lambda: rc_record.read_figures((CASES / "rc_record_output_garbled.txt").read_text()))),
        ("rc_record_values.csv", check_values),
        ("rc_record_values_garbled.csv", lambda: refused(lambda: rc_record.read_values(CASES / "rc_record_values_garbled.csv"))),
        ("rc_record_values_short.csv", lambda: refused(lambda: rc_record.read_values(CASES / "rc_record_values_short.csv"))),
        ("missing values file", lambda: refused(lambda: rc_record.read_values(CASES / "rc_record_no_such.csv"))),
        ("targets all met", lambda: check_targets([], ROWS_KEPT, [True, True, True, True])),
        ("row lost with resistance", lambda: check_targets([], ROWS_LOST, [False, True, True, True])),
        ("NF 0.2 dB higher at the last corner",
         lambda: check_targets([("rc", "noise", "nf_db", "fast_hot", 4.2)], ROWS_KEPT, [True, False, True, True])),
        ("NF 0.2 dB lower at the first corner",
         lambda: check_targets([("rc", "noise", "nf_db", "typ", 3.8)], ROWS_KEPT, [True, False, True, True])),
        ("NF 0.1 dB higher",
         lambda: check_targets([("rc", "noise", "nf_db", "slow_hot", 4.1)], ROWS_KEPT, [True, True, True, True])),
        ("gain 0.3 dB lower at one corner",
         lambda: check_targets([("rc", "ac", "gain_db", "slow_cold", 12.2)], ROWS_KEPT, [True, True, False, True])),
        ("rejection 19 dB at one corner",
         lambda: check_targets([("rc", "nc", "rejection_db", "fast_cold", 19.0)], ROWS_KEPT, [True, True, True, False])),
        ("rejection missing at one corner",
         lambda: check_targets([("rc", "nc", "rejection_db", "typ", None)], ROWS_KEPT, [True, True, True, False])),
        ("NF failed with resistance",
         lambda: check_targets([("rc", "noise", "nf_db", "fast_cold", float("nan"))], ROWS_KEPT,
                               [True, False, True, True])),
        ("NF missing with capacitance only",
         lambda: check_targets([("c", "noise", "nf_db", "slow_hot", None)], ROWS_KEPT, [True, False, True, True])),
        ("configuration gets its key once",
         lambda: [] if rc_record.rc_config((ROOT / rc_record.SOURCE).read_text()).count('parasitics = "rc"') == 1
         else ["the rc key is not in the generated configuration once"]),
        ("configuration without a drawn lna_core",
         lambda: refused(lambda: rc_record.rc_config('[[cell]]\nname   = "lna_bias"\n'))),
    ]
    return tally((name, check()) for name, check in checks)


if __name__ == "__main__":
    sys.exit(main())
