# ==============================================================================
# decision.py : sampler decision time from the decision testbench
# ==============================================================================

import os
import pathlib
import sys

import numpy as np

from liaripple.records import RecordError, crossings, read_wrdata
from liaripple.runlog import check_run

RECORD        = "decision.dat"
CLOCK         = "clk"
SUPPLY        = "vdda"
MEASURED_EDGE = 2
START_BAND    = 0.1
OVERDRIVE_V   = 1e-3
OVERDRIVE_TOL = 0.1
COMMON_BAND   = 0.05

# Samplers 0 and 8 of the bank share their two buffered phases with the
# inputs swapped, so one edge gives a rising q on ph0 and a falling q on ph8.
# Each polarity names its output, its inp and inn, and whether q rises.
OUTPUTS = {
    "rise": ("ph0", "xbank.b8", "xbank.b0", True),
    "fall": ("ph8", "xbank.b0", "xbank.b8", False),
}


class DecisionError(RecordError):
    pass


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def read_record(path):
    """Columns of the testbench's wrdata file, with its scale as time."""
    time, columns = read_wrdata(path)
    if np.any(np.diff(time) <= 0):
        raise DecisionError(f"{path} has no increasing time axis")
    return {"time": time, **columns}


def column(record, name):
    if name not in record:
        raise DecisionError(f"the record has no column {name}")
    return record[name]


def decision_time(time, clock, output, vdd, rising, edge=MEASURED_EDGE):
    """Delay from the given rising clock edge to the output's 50% crossing."""
    half = vdd / 2
    edges = crossings(time, clock, half, +1)
    if len(edges) < edge:
        raise DecisionError(f"the clock has {len(edges)} rising edges, {edge} are needed")
    start = edges[edge - 1]
    stop = edges[edge] if len(edges) > edge else time[-1]

    before = np.interp(start, time, output)
    limit = START_BAND * vdd
    if rising and before > limit:
        raise DecisionError(f"q is {before:.3f} V at the measured edge, not within {limit:.3f} V of vssa")
    if not rising and before < vdd - limit:
        raise DecisionError(f"q is {before:.3f} V at the measured edge, not within {limit:.3f} V of vdda")

    direction = "rise" if rising else "fall"
    found = crossings(time, output, half, +1 if rising else -1)
    found = found[(found > start) & (found <= stop)]
    if len(found) == 0:
        raise DecisionError(f"q does not {direction} through {half:.3f} V after the measured edge")

    after = np.interp(stop, time, output)
    if (rising and after < vdd - limit) or (not rising and after > limit):
        raise DecisionError(f"q does not {direction} and stay, it is {after:.3f} V at the end of the period")
    return found[0] - start


def check_overdrive(time, clock, inp, inn, vdd, rising):
    """The input pair must see the opposite overdrive at the first edge and
    the measured one at the second, each within 10% of 1 mV, about vdda/2."""
    edges = crossings(time, clock, vdd / 2, +1)
    if len(edges) < MEASURED_EDGE:
        raise DecisionError(f"the clock has {len(edges)} rising edges, {MEASURED_EDGE} are needed")
    sign = 1 if rising else -1
    for number, (edge, wanted) in enumerate(((edges[0], -sign), (edges[MEASURED_EDGE - 1], sign)), start=1):
        difference = np.interp(edge, time, inp) - np.interp(edge, time, inn)
        common = 0.5 * (np.interp(edge, time, inp) + np.interp(edge, time, inn))
        if abs(difference - wanted * OVERDRIVE_V) > OVERDRIVE_TOL * OVERDRIVE_V:
            raise DecisionError(f"the input pair sees {difference * 1e3:+.3f} mV at clock edge {number}, "
                                f"not {wanted * OVERDRIVE_V * 1e3:+.3f} mV")
        if abs(common - vdd / 2) > COMMON_BAND * vdd:
            raise DecisionError(f"the input pair sits at {common:.3f} V at clock edge {number}, "
                                f"not within {COMMON_BAND * vdd:.3f} V of vdda/2")


def supply_level(record):
    vdd = column(record, SUPPLY)
    level = float(np.mean(vdd))
    if level <= 0 or np.ptp(vdd) > 0.01 * level:
        raise DecisionError("the supply column is not a steady positive level")
    return level


def worst_decision(record):
    time = column(record, "time")
    clock = column(record, CLOCK)
    vdd = supply_level(record)
    delays = {}
    for polarity, (name, inp, inn, rising) in OUTPUTS.items():
        check_overdrive(time, clock, column(record, inp), column(record, inn), vdd, rising)
        delays[polarity] = decision_time(time, clock, column(record, name), vdd, rising)
    return max(delays.values()), delays


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("decision: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        check_run(pathlib.Path(folder))
        worst, delays = worst_decision(read_record(os.path.join(folder, RECORD)))
    except RecordError as error:
        print(f"decision: {error}", file=sys.stderr)
        return 1
    for polarity, delay in delays.items():
        print(f"decision_{polarity}_ns = {delay * 1e9:.4f}")
    print(f"decision_ns = {worst * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
