# ==============================================================================
# diff_sndr.py : SNDR, gain and phase HD2 of the two-ring record
# ==============================================================================

import pathlib

import numpy as np
from scipy.interpolate import CubicSpline

from liaripple import sndr
from liaripple.records import RecordError, crossings, read_wrdata

RECORD  = "phase.txt"
RINGS   = "rings.txt"
COLUMNS = ("time", "word_a", "word_b", "phase_a", "phase_b", "code_a", "code_b", "phase", "code",
           "valid", "rejected")
HEX_COLUMNS = ("word_a", "word_b")
BIN_9 = 9

# The difference code runs from -14 to +14, so code 0 is a legal value. Each
# ring's own code must still stay within 1 to 15.
CODE_LIMIT = sndr.STEPS - 2


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def in_range(values):
    return (all(0 <= values[name] < 1 << sndr.STEPS for name in HEX_COLUMNS)
            and all(0 <= values[name] < sndr.PHASE_MODULUS for name in ("phase_a", "phase_b", "phase"))
            and all(0 <= values[name] < sndr.STEPS for name in ("code_a", "code_b"))
            and abs(values["code"]) <= sndr.STEPS - 1
            and values["valid"] in (0, 1) and values["rejected"] in (0, 1))


def read_record(path):
    """Columns of the revision's phase.txt, each checked for its range."""
    return sndr.read_columns(path, COLUMNS, HEX_COLUMNS, in_range, RecordError)


def ring_view(record, ring):
    """One ring's columns under the names that sndr.py reads."""
    return {"time": record["time"], "word": record[f"word_{ring}"], "phase": record[f"phase_{ring}"],
            "code": record[f"code_{ring}"], "valid": record["valid"], "rejected": record["rejected"]}


def check_difference(record, window):
    """The logic's difference outputs against its two cores, clock by clock."""
    phase = (record["phase_a"][window] - record["phase_b"][window]) % sndr.PHASE_MODULUS
    if np.any(phase != record["phase"][window]):
        where = int(np.argmax(phase != record["phase"][window]))
        raise RecordError(f"record {where} of the window: phase {record['phase'][window][where]} is not "
                          f"phase_a - phase_b ({phase[where]})")
    code = record["code_a"][window] - record["code_b"][window]
    if np.any(code != record["code"][window]):
        where = int(np.argmax(code != record["code"][window]))
        raise RecordError(f"record {where} of the window: code {record['code'][window][where]} is not "
                          f"code_a - code_b ({code[where]})")


# ------------------------------------------------------------------------------
# Unquantised phase
# ------------------------------------------------------------------------------

def ring_phase(t, x, level, instants):
    """Phase in steps of one ring at the given instants, from the rising
    crossings of one phase node: each crossing is a whole turn of 16 steps,
    and a cubic spline through them interpolates between."""
    edges = crossings(t, x, level, +1)
    if len(edges) < 4:
        raise RecordError(f"only {len(edges)} rising crossings of the ring's phase node")
    if instants[0] < edges[0] or instants[-1] > edges[-1]:
        raise RecordError(f"the crossings span {edges[0] * 1e9:.2f} to {edges[-1] * 1e9:.2f} ns, "
                          f"short of the record's {instants[0] * 1e9:.2f} to {instants[-1] * 1e9:.2f} ns")
    turns = CubicSpline(edges, sndr.STEPS * np.arange(len(edges), dtype=float))
    return turns(instants)


def phase_hd2(path, instants, supply):
    """HD2 in dBc of the difference of the two rings' unquantised phases."""
    t, columns = read_wrdata(path)
    nodes = {}
    for name in ("pa0", "pb0"):
        found = [key for key in columns if key.split(".")[-1] == name]
        if len(found) != 1:
            raise RecordError(f"{path} holds {len(found)} columns of {name}, 1 expected")
        nodes[name] = columns[found[0]]
    a = ring_phase(t, nodes["pa0"], supply / 2, instants)
    b = ring_phase(t, nodes["pb0"], supply / 2, instants)
    power = np.abs(sndr.shaped_spectrum(a - b)) ** 2
    if not power[sndr.TONE_BIN] > 0:
        raise RecordError("no tone at bin 3 in the rings' phases")
    return 10 * np.log10(power[sndr.HD2_BIN] / power[sndr.TONE_BIN])


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def bin_dbc(spectrum, index):
    power = np.abs(spectrum) ** 2
    return 10 * np.log10(power[index] / power[sndr.TONE_BIN]) if power[index] > 0 else -np.inf


def measure(folder, rail_tone_mv, supply):
    """Figures of the difference code, and of each ring, over the window of
    256 clocks after the settling time."""
    folder = pathlib.Path(folder)
    record = read_record(folder / RECORD)
    absolute = {}
    figures = {}
    first = None
    for ring in ("a", "b"):
        view = ring_view(record, ring)
        try:
            start = sndr.select_window(view)
            sndr.check_toggles(view["word"][:start])
            window = slice(start, start + sndr.LENGTH)
            absolute[ring] = sndr.unwrap(view["phase"][window], view["code"][window])
        except sndr.SndrError as error:
            raise RecordError(f"ring {ring}: {error}") from None
        if first is not None and start != first:
            raise RecordError("the two rings' windows start on different clocks")
        first = start
        own = sndr.figures_of(sndr.shaped_spectrum(absolute[ring]), rail_tone_mv)
        figures[f"sndr_{ring}_db"] = own["sndr_db"]
        figures[f"gain_{ring}_counts_per_mv"] = own["gain_counts_per_mv"]
        figures[f"mean_steps_{ring}"] = float(np.mean(view["code"][window]))
        figures[f"least_steps_{ring}"] = int(np.min(view["code"][window]))
        figures[f"most_steps_{ring}"] = int(np.max(view["code"][window]))
    window = slice(first, first + sndr.LENGTH)
    check_difference(record, window)
    spectrum = sndr.shaped_spectrum(absolute["a"] - absolute["b"])
    code = sndr.figures_of(spectrum, rail_tone_mv)
    figures.update({
        "sndr_db": code["sndr_db"],
        "gain_counts_per_mv": code["gain_counts_per_mv"],
        "tone_counts": code["tone_counts"],
        "code_bin6_dbc": bin_dbc(spectrum, sndr.HD2_BIN),
        "code_bin9_dbc": bin_dbc(spectrum, BIN_9),
        "rejected_words": int(np.count_nonzero(record["rejected"][window])),
        "record_start_ns": record["time"][first] / 1000,
    })
    instants = record["time"][window] * 1e-12
    figures["phase_hd2_dbc"] = phase_hd2(folder / RINGS, instants, supply)
    return figures
