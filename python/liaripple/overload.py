# ==============================================================================
# overload.py : ring still running at the end of the overload run
# ==============================================================================

import os
import sys

import numpy as np

from liaripple.records import RecordError, read_wrdata, run_folder
from liaripple.runlog import check_run
from liaripple.startup import full_swing_edges

RECORD    = "overload.txt"
PHASES    = ("p0", "p4", "p8", "p12")
SUPPLY    = "vdda"
WINDOW_S  = 1e-6
MIN_EDGES = 8
MAX_GAP_S = 100e-9


class OverloadError(RecordError):
    """A ring that does not oscillate at full swing at the end of the run."""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def phase_figures(t, x, supply):
    """Full-swing edges of one phase in the last WINDOW_S of the record, and
    its frequency there. Raises where the phase has stopped."""
    inside = t >= t[-1] - WINDOW_S
    edges = full_swing_edges(t[inside], x[inside], supply)
    if len(edges) < MIN_EDGES:
        raise OverloadError(f"{len(edges)} full-swing edges in the last {WINDOW_S * 1e6:g} us, "
                            f"{MIN_EDGES} are needed")
    gap = max(np.max(np.diff(edges)), t[-1] - edges[-1])
    if gap > MAX_GAP_S:
        raise OverloadError(f"a gap of {gap * 1e9:.1f} ns between full-swing edges")
    frequency = (len(edges) - 1) / (2 * (edges[-1] - edges[0]))
    return len(edges), frequency


def overload(t, columns):
    if SUPPLY not in columns:
        raise OverloadError(f"the record has no column {SUPPLY}")
    supply = float(np.mean(columns[SUPPLY]))
    if supply <= 0 or np.ptp(columns[SUPPLY]) > 0.05 * supply:
        raise OverloadError("the supply column is not a steady positive level")
    if t[-1] - t[0] < WINDOW_S:
        raise OverloadError(f"the record is shorter than {WINDOW_S * 1e6:g} us")
    figures = {}
    for name in PHASES:
        if name not in columns:
            raise OverloadError(f"the record has no column {name}")
        try:
            figures[name] = phase_figures(t, columns[name], supply)
        except OverloadError as error:
            raise OverloadError(f"{name}: {error}") from None
    return figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(environ=os.environ):
    try:
        folder = run_folder(environ)
        check_run(folder)
        t, columns = read_wrdata(folder / RECORD)
        figures = overload(t, columns)
    except RecordError as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1
    edges = min(count for count, _ in figures.values())
    frequency = min(value for _, value in figures.values())
    print(f"end_time_us = {t[-1] * 1e6:.3f}")
    print(f"edges_end = {edges}")
    print(f"frequency_mhz = {frequency * 1e-6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
