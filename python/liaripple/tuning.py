# ==============================================================================
# tuning.py : tuning curve and phase advance of the ring
# ==============================================================================

import os
import sys

import numpy as np

from liaripple.records import RecordError, crossings, read_wrdata, run_folder
from liaripple.runlog import check_run

RECORD = "tuning.txt"

T_CLK = 5e-9
PHASES = 16

# rail offsets of the staircase in mV: the curvature fit, the range, overload
FIT_MV = (-40, -20, 0, 20, 40)
RANGE_MV = (-80, -40, -20, 0, 20, 40, 80)
OVERLOAD_SLOW_MV = 300
OVERLOAD_FAST_MV = -300
LEVELS_MV = tuple(sorted(set(RANGE_MV) | {OVERLOAD_SLOW_MV, OVERLOAD_FAST_MV}))

# The first 40% of each level holds the step's settling, so the period is
# read from the rest. A level with fewer rising edges than this, or with less
# swing than this share of vdda, has not oscillated.
SETTLE_SHARE = 0.4
MIN_EDGES = 3
MIN_SWING_SHARE = 0.8

# a rail level is flat where it moves by less than this between samples
FLAT_VOLTS = 1e-5
LEVEL_TOLERANCE_MV = 0.5

BLOCKS = (("bias_tree", "i(vmb)"), ("transconductor", "i(vmg)"), ("ring", "i(vmr)"))
COLUMNS = ("p0", "vdda", "vg", "vb", "rail_src")


# ------------------------------------------------------------------------------
# Levels of the staircase
# ------------------------------------------------------------------------------

def flat_spans(t, *sources):
    """Spans (start, end) of samples where every source is flat for more
    than 10 ns."""
    flat = np.logical_and.reduce([np.abs(np.diff(source)) < FLAT_VOLTS for source in sources])
    spans = []
    start = None
    for index, quiet in enumerate(flat):
        if quiet and start is None:
            start = index
        elif not quiet and start is not None:
            spans.append((start, index))
            start = None
    if start is not None:
        spans.append((start, len(t) - 1))
    return [(a, b) for a, b in spans if t[b] - t[a] > 10e-9]


def levels(t, rail, expected=LEVELS_MV):
    """Spans (start, end) of every flat level of the rail source, keyed by its
    offset from the first level in whole mV."""
    spans = flat_spans(t, rail)
    if not spans:
        raise RecordError("the rail source has no flat level")
    base = rail[spans[0][0]]
    found = {}
    for a, b in spans:
        offset = (rail[a] - base) * 1e3
        nominal = int(round(offset))
        if abs(offset - nominal) > LEVEL_TOLERANCE_MV:
            raise RecordError(f"rail level {offset:.3f} mV is not a whole mV")
        if nominal in found:
            raise RecordError(f"rail level {nominal} mV stands twice")
        found[nominal] = (t[a], t[b])
    missing = [mv for mv in expected if mv not in found]
    if missing:
        raise RecordError(f"no rail level at {missing} mV")
    return found


# ------------------------------------------------------------------------------
# One level
# ------------------------------------------------------------------------------

def oscillation(t, x, supply, span):
    """Frequency of x over the settled part of a span, and that window.
    Raises RecordError where x does not oscillate."""
    begin = span[0] + SETTLE_SHARE * (span[1] - span[0])
    keep = (t >= begin) & (t <= span[1])
    if np.count_nonzero(keep) < 2:
        raise RecordError("the level has no settled part")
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


def mean_over(t, y, window):
    keep = (t >= window[0]) & (t <= window[1])
    span = t[keep][-1] - t[keep][0]
    if span <= 0:
        raise RecordError("an averaging window is empty")
    return np.trapezoid(y[keep], t[keep]) / span


def points(path):
    """Frequency, gate input and block currents at every level of the record."""
    t, columns = read_wrdata(path)
    for name in COLUMNS:
        if name not in columns:
            raise RecordError(f"{path} lacks {name}")
    supply = float(np.median(columns["vdda"]))
    if supply <= 0:
        raise RecordError(f"{path}: vdda is not positive")
    result = {}
    for mv, span in levels(t, columns["rail_src"]).items():
        try:
            frequency, window = oscillation(t, columns["p0"], supply, span)
        except RecordError as error:
            raise RecordError(f"{path}: level {mv:+d} mV: {error}") from None
        gate = mean_over(t, columns["vg"] - columns["vb"], window)
        currents = {block: mean_over(t, columns[name], window)
                    for block, name in BLOCKS if name in columns}
        result[mv] = (frequency, gate, currents)
    return result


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


def figures(measured):
    """measured maps rail mV to (frequency in Hz, gate input in V)."""
    missing = [mv for mv in LEVELS_MV if mv not in measured]
    if missing:
        raise RecordError(f"no point at {missing} mV")
    volts = [measured[mv][1] for mv in FIT_MV]
    frequencies = [measured[mv][0] for mv in FIT_MV]
    f0, k1, k2, k3 = fit_cubic(volts, frequencies)
    if k1 == 0:
        raise RecordError("the tuning curve is flat")
    advance = [steps(measured[mv][0]) for mv in RANGE_MV]
    centre = steps(f0)
    gain = PHASES * T_CLK * abs(k1) * 1e-3
    return {
        "steps_min": min(advance),
        "steps_max": max(advance),
        "centre_steps": centre,
        "gain_counts_per_mv": gain,
        "gain_over_centre_per_mv": gain / centre,
        "f0_mhz": f0 / 1e6,
        "k1_ghz_per_v": abs(k1) / 1e9,
        "k2_over_k1": k2 / k1,
        "k3_over_k1": k3 / k1,
        "steps_m80": steps(measured[-80][0]),
        "steps_p80": steps(measured[80][0]),
        "overload_slow_steps": steps(measured[OVERLOAD_SLOW_MV][0]),
        "overload_fast_steps": steps(measured[OVERLOAD_FAST_MV][0]),
    }


def main(environ=os.environ):
    try:
        folder = run_folder(environ)
        check_run(folder)
        measured = points(folder / RECORD)
        values = figures({mv: point[:2] for mv, point in measured.items()})
    except RecordError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    for mv in LEVELS_MV:
        frequency, gate, _ = measured[mv]
        print(f"tuning: rail {mv:+d} mV, gate {gate * 1e3:+.2f} mV: {frequency / 1e6:.3f} MHz,"
              f" {steps(frequency):.3f} steps", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for block, current in measured[0][2].items():
        print(f"{block}_ua = {current * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
