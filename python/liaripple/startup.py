# ==============================================================================
# startup.py : ring start-up time after the supply ramp
# ==============================================================================

import os
import re
import sys

import numpy as np

from liaripple.records import RecordError, read_wrdata, run_folder
from liaripple.runlog import check_run

# A phase oscillates at full swing once it passes 10% and 90% of the supply on
# every half period. The floor current keeps the ring above 20 MHz, so a gap of
# 40 ns between full-swing edges means the ring has stalled.
LOW_SHARE = 0.1
HIGH_SHARE = 0.9
MAX_GAP_S = 40e-9
SETTLED_SHARE = 0.995
PHASES = 16


# ------------------------------------------------------------------------------
# Events
# ------------------------------------------------------------------------------

def full_swing_edges(t, x, supply):
    """Times at which x completes a transition from below 10% to above 90% of
    the supply, or back."""
    low = x < LOW_SHARE * supply
    high = x > HIGH_SHARE * supply
    edges = []
    state = 0
    for index in range(len(t)):
        if high[index] and state <= 0:
            if state < 0:
                edges.append(t[index])
            state = 1
        elif low[index] and state >= 0:
            if state > 0:
                edges.append(t[index])
            state = -1
    return np.array(edges)


def oscillation_start(t, x, supply):
    """Time of the first full-swing edge from which the phase keeps switching
    at full swing, with no gap over MAX_GAP_S, to the end of the record.
    None where it never does."""
    edges = full_swing_edges(t, x, supply)
    if len(edges) < 4 or t[-1] - edges[-1] > MAX_GAP_S:
        return None
    gaps = np.diff(edges)
    stalls = np.nonzero(gaps > MAX_GAP_S)[0]
    first = stalls[-1] + 1 if len(stalls) else 0
    if len(edges) - first < 4:
        return None
    return edges[first]


def ramp_end(t, supplies):
    """First time after which every supply stays at its final value."""
    end = t[0]
    for supply in supplies:
        final = supply[-1]
        if final <= 0:
            raise RecordError("a supply ends at or below zero")
        below = np.nonzero(supply < SETTLED_SHARE * final)[0]
        if len(below) and below[-1] == len(t) - 1:
            raise RecordError("a supply never settles")
        index = below[-1] + 1 if len(below) else 0
        end = max(end, t[index])
    return end


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

def scenario_startup(t, phases, supply, rail):
    """Start-up time of one scenario: the latest phase to oscillate, from the
    end of the supply ramp. Returns (seconds, started)."""
    begin = ramp_end(t, (supply, rail))
    worst = 0.0
    for x in phases:
        start = oscillation_start(t, x, supply)
        if start is None:
            return t[-1] - begin, False
        worst = max(worst, start - begin)
    return worst, True


def split_scenarios(columns):
    scenarios = {}
    for name, values in columns.items():
        match = re.fullmatch(r"x?(s\d+)[._](p\d+|vdda|rail)", name)
        if match:
            scenarios.setdefault(match.group(1), {})[match.group(2)] = values
    if not scenarios:
        raise RecordError("the record holds no scenario columns")
    for name, signals in scenarios.items():
        missing = [key for key in ["vdda", "rail"] + [f"p{k}" for k in range(PHASES)]
                   if key not in signals]
        if missing:
            raise RecordError(f"scenario {name} lacks {', '.join(missing)}")
    return scenarios


def startup(t, columns):
    """Worst start-up time over every scenario, the scenario, and whether every
    scenario started within its record."""
    results = {}
    for name, signals in sorted(split_scenarios(columns).items()):
        phases = [signals[f"p{k}"] for k in range(PHASES)]
        results[name] = scenario_startup(t, phases, signals["vdda"], signals["rail"])
    worst = max(results, key=lambda name: results[name][0])
    return results[worst][0], worst, all(started for _, started in results.values()), results


def main(environ=os.environ):
    try:
        folder = run_folder(environ)
        check_run(folder)
        t, columns = read_wrdata(folder / "startup.txt")
        value, worst, started, results = startup(t, columns)
    except RecordError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, (seconds, ok) in sorted(results.items()):
        state = "" if ok else " (not started by the end of the record)"
        print(f"startup: scenario {name}: {seconds * 1e9:.2f} ns{state}", file=sys.stderr)
    if not started:
        print("startup: a phase never reached full swing; the figure is the record length, "
              "a lower bound", file=sys.stderr)
    print(f"startup_ns = {value * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
