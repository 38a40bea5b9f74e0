# ==============================================================================
# ring_startup.py : start-up time of the ring alone
# ==============================================================================

import os
import sys

import numpy as np

from liaripple.records import RecordError, read_wrdata, run_folder
from liaripple.runlog import check_run

# A phase is at full swing once it passes 10% and 90% of the settled supply
# on every half period. At the bench's currents a half period is under 10 ns
# at every corner, so a gap of 20 ns between full-swing edges is a stall.
LOW_SHARE = 0.1
HIGH_SHARE = 0.9
SETTLED_SHARE = 0.995
MAX_GAP_S = 20e-9
MIN_EDGES = 8
PHASES = 16


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

def ramp_end(t, supply):
    """First time after which the supply stays within 0.5% of its final value."""
    final = supply[-1]
    if not final > 0:
        raise RecordError("the supply ends at or below zero")
    outside = np.nonzero(np.abs(supply - final) > (1 - SETTLED_SHARE) * final)[0]
    if len(outside) and outside[-1] >= len(t) - 2:
        raise RecordError("the supply never settles")
    return t[outside[-1] + 1] if len(outside) else t[0]


# ------------------------------------------------------------------------------
# Phases
# ------------------------------------------------------------------------------

def full_swing_edges(t, x, low, high):
    """Times at which x completes a swing from below low to above high, or
    back, interpolated between the samples."""
    edges = []
    state = 0
    for index in range(len(t)):
        value = x[index]
        if value > high and state <= 0:
            if state < 0:
                edges.append(_crossing(t, x, index, high))
            state = 1
        elif value < low and state >= 0:
            if state > 0:
                edges.append(_crossing(t, x, index, low))
            state = -1
    return np.array(edges)


def _crossing(t, x, index, level):
    if index == 0 or x[index] == x[index - 1]:
        return t[index]
    share = (level - x[index - 1]) / (x[index] - x[index - 1])
    return t[index - 1] + share * (t[index] - t[index - 1])


def swing_onset(t, x, low, high):
    """First full-swing edge of the train that runs, with no stall, to the
    end of the record. None where the phase never settles into one."""
    edges = full_swing_edges(t, x, low, high)
    if len(edges) < MIN_EDGES or t[-1] - edges[-1] > MAX_GAP_S:
        return None
    stalls = np.nonzero(np.diff(edges) > MAX_GAP_S)[0]
    first = stalls[-1] + 1 if len(stalls) else 0
    if len(edges) - first < MIN_EDGES:
        return None
    return edges[first]


def startup(t, columns):
    """Time from the end of the supply ramp until every phase swings fully,
    and the latest phase."""
    missing = [name for name in ["vdda"] + [f"p{k}" for k in range(PHASES)] if name not in columns]
    if missing:
        raise RecordError(f"the record lacks {', '.join(missing)}")
    supply = columns["vdda"]
    begin = ramp_end(t, supply)
    after = t >= begin
    low, high = LOW_SHARE * supply[-1], HIGH_SHARE * supply[-1]
    onsets = {}
    for k in range(PHASES):
        onset = swing_onset(t[after], columns[f"p{k}"][after], low, high)
        if onset is None:
            raise RecordError(f"p{k} never reaches a steady full swing after the ramp")
        onsets[f"p{k}"] = onset
    latest = max(onsets, key=onsets.get)
    return onsets[latest] - begin, latest


def main(environ=os.environ):
    try:
        folder = run_folder(environ)
        check_run(folder)
        t, columns = read_wrdata(folder / "ring_startup.txt")
        value, latest = startup(t, columns)
    except RecordError as error:
        print(f"ring_startup: {error}", file=sys.stderr)
        return 1
    print(f"ring_startup: {latest} is the last phase at full swing", file=sys.stderr)
    print(f"startup_ns = {value * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
