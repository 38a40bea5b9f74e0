# ==============================================================================
# tuning.py : tuning curve and phase advance of the ring
# ==============================================================================

import os
import sys

import numpy as np

from liaripple.records import RecordError, crossings, read_wrdata, run_folder

T_CLK = 5e-9
PHASES = 16

# input points of the deck, in mV of vg - vb, and their record names
FULL_SCALE_MV = (-40, -20, 0, 20, 40)
OVERLOAD_MV = 300

# The first 40% of each record holds the start kick and the settling of ictl,
# so the period is read from the rest. A record with fewer rising edges than
# this, or with less swing than this share of vdda, has not oscillated.
SETTLE_SHARE = 0.4
MIN_EDGES = 4
MIN_SWING_SHARE = 0.8

BLOCKS = (("bias_tree", "i(vmb)"), ("transconductor", "i(vmg)"), ("ring", "i(vmr)"))


def record_name(millivolts):
    if millivolts == 0:
        return "tuning_0.txt"
    return f"tuning_{'m' if millivolts < 0 else 'p'}{abs(millivolts)}.txt"


# ------------------------------------------------------------------------------
# One point
# ------------------------------------------------------------------------------

def oscillation(t, x, supply):
    """Frequency of x over the settled part of the record, and the window that
    it was read over. Raises RecordError where x does not oscillate."""
    begin = t[0] + SETTLE_SHARE * (t[-1] - t[0])
    keep = t >= begin
    if np.count_nonzero(keep) < 2:
        raise RecordError("the record has no settled part")
    window = x[keep]
    swing = window.max() - window.min()
    if swing < MIN_SWING_SHARE * supply:
        raise RecordError(f"p0 swings {swing:.3f} V of a {supply:.3f} V supply")
    level = 0.5 * (window.max() + window.min())
    edges = crossings(t[keep], window, level, +1)
    if len(edges) < MIN_EDGES:
        raise RecordError(f"only {len(edges)} rising edges of p0 after settling")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    return 1.0 / period, (edges[0], edges[-1])


def mean_current(t, current, window):
    keep = (t >= window[0]) & (t <= window[1])
    span = t[keep][-1] - t[keep][0]
    return np.trapezoid(current[keep], t[keep]) / span


def point(path):
    t, columns = read_wrdata(path)
    for name in ("p0", "vdda"):
        if name not in columns:
            raise RecordError(f"{path} lacks {name}")
    supply = float(np.median(columns["vdda"]))
    if supply <= 0:
        raise RecordError(f"{path}: vdda is not positive")
    try:
        frequency, window = oscillation(t, columns["p0"], supply)
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from None
    currents = {block: mean_current(t, columns[name], window)
                for block, name in BLOCKS if name in columns}
    return frequency, currents


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def steps(frequency):
    return PHASES * frequency * T_CLK


def fit_cubic(volts, frequencies):
    """Coefficients f0, k1, k2, k3 of f = f0 + k1 v + k2 v^2 + k3 v^3."""
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(volts) < 4 or len(np.unique(volts)) < 4:
        raise RecordError("a cubic needs four distinct input points")
    return np.polynomial.polynomial.polyfit(volts, frequencies, 3)


def figures(full_scale, overload):
    """full_scale maps mV to frequency in Hz, overload is a frequency in Hz."""
    missing = [mv for mv in FULL_SCALE_MV if mv not in full_scale]
    if missing:
        raise RecordError(f"no full-scale point at {missing} mV")
    volts = [mv * 1e-3 for mv in FULL_SCALE_MV]
    frequencies = [full_scale[mv] for mv in FULL_SCALE_MV]
    f0, k1, k2, k3 = fit_cubic(volts, frequencies)
    if k1 == 0:
        raise RecordError("the tuning curve is flat")
    advance = [steps(f) for f in frequencies]
    return {
        "steps_min": min(advance),
        "steps_max": max(advance),
        "f0_mhz": f0 / 1e6,
        "k1_ghz_per_v": abs(k1) / 1e9,
        "k2_over_k1": k2 / k1,
        "k3_over_k1": k3 / k1,
        "overload_steps": steps(overload),
    }


def main(environ=os.environ):
    try:
        folder = run_folder(environ)
        full_scale = {}
        centre_currents = {}
        for mv in FULL_SCALE_MV:
            frequency, currents = point(folder / record_name(mv))
            full_scale[mv] = frequency
            if mv == 0:
                centre_currents = currents
        overload, _ = point(folder / record_name(OVERLOAD_MV))
        values = figures(full_scale, overload)
    except RecordError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    for mv in FULL_SCALE_MV:
        print(f"tuning: {mv:+d} mV: {full_scale[mv] / 1e6:.3f} MHz", file=sys.stderr)
    print(f"tuning: {OVERLOAD_MV:+d} mV: {overload / 1e6:.3f} MHz", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for block, current in centre_currents.items():
        print(f"{block}_ua = {current * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
