# ==============================================================================
# diff_tuning.py : both rings' tuning, common mode and the 1 mV step
# ==============================================================================

import math
import os
import sys

import numpy as np

from liaripple import tuning
from liaripple.records import RecordError, read_wrdata, run_folder
from liaripple.runlog import check_run

RECORD = "tuning.txt"
COLUMNS = ("pa0", "pb0", "vdda", "vga", "vgb", "rail_src", "gnd_src")

# levels as (differential, common mode) in mV of rail against gnd
FIT_MV = (-40, -20, -1, 0, 1, 20, 40)
RANGE_MV = (-80, -40, -20, -1, 0, 1, 20, 40, 80)
COMMON_MV = (-80, 80)
LEVELS = tuple((mv, 0) for mv in RANGE_MV) + tuple((0, mv) for mv in COMMON_MV)

STEP_MV = 1
LEAST_STEPS = 1
MOST_STEPS = 15


# ------------------------------------------------------------------------------
# Levels of the two sources
# ------------------------------------------------------------------------------

def source_levels(t, rail, gnd, expected=LEVELS):
    """Spans of the levels where rail and gnd are both flat, keyed by
    (rail - gnd, gnd) offsets from the first level in whole mV."""
    spans = tuning.flat_spans(t, rail, gnd)
    if not spans:
        raise RecordError("rail and gnd have no common flat level")
    base_rail, base_gnd = rail[spans[0][0]], gnd[spans[0][0]]
    found = {}
    for a, b in spans:
        common = (gnd[a] - base_gnd) * 1e3
        differential = (rail[a] - base_rail) * 1e3 - common
        key = (int(round(differential)), int(round(common)))
        if max(abs(differential - key[0]), abs(common - key[1])) > tuning.LEVEL_TOLERANCE_MV:
            raise RecordError(f"level of {differential:.3f} mV and {common:.3f} mV is not in whole mV")
        if key in found:
            raise RecordError(f"level {key} mV stands twice")
        found[key] = (t[a], t[b])
    missing = [key for key in expected if key not in found]
    if missing:
        raise RecordError(f"no level at {missing} mV (differential, common mode)")
    return found


def points(path):
    """Each ring's frequency and the differential gate input at every level."""
    t, columns = read_wrdata(path)
    named = {}
    for name in COLUMNS:
        found = [key for key in columns if key.split(".")[-1] == name]
        if len(found) != 1:
            raise RecordError(f"{path} holds {len(found)} columns of {name}, 1 expected")
        named[name] = columns[found[0]]
    supply = float(np.median(named["vdda"]))
    if supply <= 0:
        raise RecordError(f"{path}: vdda is not positive")
    result = {}
    for key, span in source_levels(t, named["rail_src"], named["gnd_src"]).items():
        frequencies = []
        windows = []
        for ring in ("pa0", "pb0"):
            try:
                frequency, window = tuning.oscillation(t, named[ring], supply, span)
            except RecordError as error:
                raise RecordError(f"{path}: level {key} mV, {ring}: {error}") from None
            frequencies.append(frequency)
            windows.append(window)
        window = (max(w[0] for w in windows), min(w[1] for w in windows))
        if window[1] <= window[0]:
            window = windows[0]
        gate = tuning.mean_over(t, named["vga"] - named["vgb"], window)
        result[key] = (frequencies[0], frequencies[1], gate)
    return result


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def curve_figures(volts, frequencies):
    f0, k1, k2, k3 = tuning.fit_cubic(volts, frequencies)
    if k1 == 0:
        raise RecordError("a tuning curve is flat")
    return f0, k1, k2 / k1, k3 / k1


def figures(measured):
    """measured maps (differential, common mode) in mV to (f_a, f_b, vga - vgb)."""
    missing = [key for key in LEVELS if key not in measured]
    if missing:
        raise RecordError(f"no point at {missing} mV")
    volts = [measured[(mv, 0)][2] for mv in FIT_MV]
    result = {}
    curves = {"a": [measured[(mv, 0)][0] for mv in FIT_MV],
              "b": [measured[(mv, 0)][1] for mv in FIT_MV]}
    curves["code"] = [fa - fb for fa, fb in zip(curves["a"], curves["b"])]
    slopes = {}
    for name, frequencies in curves.items():
        f0, k1, k2_k1, k3_k1 = curve_figures(volts, frequencies)
        gain = tuning.PHASES * tuning.T_CLK * abs(k1) * 1e-3
        slopes[name] = k1
        result[f"{name}_centre_steps"] = tuning.steps(f0)
        result[f"{name}_gain_counts_per_mv"] = gain
        if name != "code":
            result[f"{name}_m_per_mv"] = gain / tuning.steps(f0)
        result[f"{name}_k1_ghz_per_v"] = k1 / 1e9
        result[f"{name}_k2_over_k1"] = k2_k1
        result[f"{name}_k3_over_k1"] = k3_k1
    if slopes["a"] * slopes["b"] >= 0:
        raise RecordError("the two rings do not tune in opposite directions")

    # range over the differential and common-mode levels
    advance = {ring: [tuning.steps(measured[key][index]) for key in LEVELS]
               for index, ring in ((0, "a"), (1, "b"))}
    for ring, values in advance.items():
        result[f"{ring}_steps_min"] = min(values)
        result[f"{ring}_steps_max"] = max(values)
        for mv in (-80, 80):
            result[f"{ring}_steps_diff_{'m' if mv < 0 else 'p'}80"] = tuning.steps(
                measured[(mv, 0)][0 if ring == "a" else 1])
            result[f"{ring}_steps_cm_{'m' if mv < 0 else 'p'}80"] = tuning.steps(
                measured[(0, mv)][0 if ring == "a" else 1])
    result["steps_min"] = min(result["a_steps_min"], result["b_steps_min"])
    result["steps_max"] = max(result["a_steps_max"], result["b_steps_max"])
    result["margin_low_steps"] = result["steps_min"] - LEAST_STEPS
    result["margin_high_steps"] = MOST_STEPS - result["steps_max"]

    # common mode against differential, in code steps per mV of input
    def code_steps(key):
        return tuning.steps(measured[key][0] - measured[key][1])

    common = abs(code_steps((0, 80)) - code_steps((0, -80))) / 160
    differential = result["code_gain_counts_per_mv"]
    result["common_mode_counts_per_mv"] = common
    result["common_mode_rejection_db"] = (20 * math.log10(differential / common) if common > 0
                                          else math.inf)

    # the 1 mV step against the gain of the fit
    gate_mv = (measured[(STEP_MV, 0)][2] - measured[(-STEP_MV, 0)][2]) * 1e3
    if gate_mv == 0:
        raise RecordError("the 1 mV levels leave the gates where they were")
    step_gain = abs((code_steps((STEP_MV, 0)) - code_steps((-STEP_MV, 0))) / gate_mv)
    result["step_gain_counts_per_mv"] = step_gain
    result["step_gain_error_pct"] = 100 * (step_gain / differential - 1)
    return result


def main(environ=os.environ):
    try:
        folder = run_folder(environ)
        check_run(folder)
        measured = points(folder / RECORD)
        values = figures(measured)
    except RecordError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    for key in LEVELS:
        fa, fb, gate = measured[key]
        print(f"tuning: {key[0]:+d} mV differential, {key[1]:+d} mV common, gate {gate * 1e3:+.3f} mV: "
              f"ring a {tuning.steps(fa):.3f}, ring b {tuning.steps(fb):.3f} steps", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
