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
LOW_SHARE     = 0.1
HIGH_SHARE    = 0.9
MAX_GAP_S     = 40e-9
SETTLED_SHARE = 0.995
PHASES        = 16

SCENARIOS = {
    "s1": "vdda first",
    "s2": "rail first",
    "s3": "together",
    "s4": "latched",
}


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

class StartupError(RecordError):
    """A scenario that is missing, or a ring that never starts."""


def scenario_startup(t, phases, supply, rail):
    """Start-up time of one scenario, from the end of the supply ramp to the
    latest phase that oscillates. None, with the first phase that never
    does, where the ring does not start within the record."""
    begin = ramp_end(t, (supply, rail))
    worst = 0.0
    for index, x in enumerate(phases):
        start = oscillation_start(t, x, supply)
        if start is None:
            return None, f"p{index}"
        worst = max(worst, start - begin)
    return worst, None


def split_scenarios(columns):
    scenarios = {}
    for name, values in columns.items():
        match = re.fullmatch(r"x?(s\d+)[._](p\d+|vdda|rail)", name)
        if match:
            scenarios.setdefault(match.group(1), {})[match.group(2)] = values
    absent = [name for name in SCENARIOS if name not in scenarios]
    if absent:
        raise StartupError(f"the record lacks scenario {', '.join(absent)}")
    extra = sorted(set(scenarios) - set(SCENARIOS))
    if extra:
        raise StartupError(f"the record holds unknown scenario {', '.join(extra)}")
    for name, signals in scenarios.items():
        missing = [key for key in ["vdda", "rail"] + [f"p{k}" for k in range(PHASES)]
                   if key not in signals]
        if missing:
            raise StartupError(f"scenario {name} lacks {', '.join(missing)}")
    return scenarios


def scenario_results(t, columns):
    """Start-up of every scenario: {name: (seconds or None, stalled phase)}."""
    results = {}
    for name, signals in sorted(split_scenarios(columns).items()):
        phases = [signals[f"p{k}"] for k in range(PHASES)]
        results[name] = scenario_startup(t, phases, signals["vdda"], signals["rail"])
    return results


def worst_startup(results):
    """Worst start-up time and its scenario. A ring that never starts has no
    start-up time, so it raises instead of giving the record length."""
    stalled = [f"{name} ({phase})" for name, (_, phase) in sorted(results.items()) if phase]
    if stalled:
        raise StartupError(f"the ring does not oscillate at full swing by the end of the record "
                           f"in scenario {', '.join(stalled)}")
    worst = max(results, key=lambda name: results[name][0])
    return results[worst][0], worst


def startup(t, columns):
    value, worst = worst_startup(scenario_results(t, columns))
    return value, worst


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(environ=os.environ):
    try:
        folder = run_folder(environ)
        check_run(folder)
        t, columns = read_wrdata(folder / "startup.txt")
        results = scenario_results(t, columns)
        for name, (seconds, phase) in sorted(results.items()):
            state = f"{seconds * 1e9:.2f} ns" if phase is None else f"{phase} never starts"
            print(f"startup: scenario {name} ({SCENARIOS[name]}): {state}", file=sys.stderr)
        value, worst = worst_startup(results)
    except RecordError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"startup: worst scenario {worst}", file=sys.stderr)
    print(f"startup_ns = {value * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
