# ==============================================================================
# sndr.py : in-band SNDR and gain from the logic's phase record
# ==============================================================================

import math
import os
import pathlib
import re
import sys

import numpy as np

from liaripple.records import RecordError
from liaripple.runlog import check_run

RECORD    = "phase.txt"
RAIL_TONE = "rail_tone.txt"
RUN_LOG   = "run.log"
COLUMNS   = ("time", "word", "phase", "code", "valid", "rejected")

CLOCK_PS      = 5000
CLOCK_SLACK   = 100
START_PS      = 200_000
LENGTH        = 256
TONE_BIN      = 3
HARMONICS     = 5
NOISE_BINS    = (1, 2, 4, 5, 6)
HD2_BIN       = 6
STEPS         = 16
PHASE_MODULUS = 1 << 16


class SndrError(Exception):
    pass


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def read_columns(path, columns, hex_columns, in_range, error=SndrError):
    """Integer columns of a record, hex where named, each row checked by
    in_range(values) and time increasing."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure}")
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(columns):
            raise error(f"{path}:{number}: {len(fields)} fields, {len(columns)} expected")
        try:
            row = [int(field, 16) if name in hex_columns else int(field)
                   for name, field in zip(columns, fields)]
        except ValueError:
            raise error(f"{path}:{number}: not a number in '{line.strip()}'")
        if not in_range(dict(zip(columns, row))):
            raise error(f"{path}:{number}: value out of range in '{line.strip()}'")
        rows.append(row)
    if not rows:
        raise error(f"{path} holds no records")
    data = np.array(rows, dtype=np.int64)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise error(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(columns)}


def in_range(values):
    return (0 <= values["word"] < 1 << STEPS and 0 <= values["phase"] < PHASE_MODULUS
            and 0 <= values["code"] < STEPS and values["valid"] in (0, 1) and values["rejected"] in (0, 1))


def read_record(path):
    """Columns of phase.txt: time in ps, sampler word, phase, code, valid, rejected."""
    return read_columns(path, COLUMNS, ("word",), in_range)


def select_window(record, start_ps=START_PS, length=LENGTH):
    """Index of the first of `length` consecutive clocks at or after start_ps."""
    time = record["time"]
    later = np.nonzero(time >= start_ps)[0]
    if len(later) == 0:
        raise SndrError(f"no record at or after {start_ps / 1000:g} ns")
    first = int(later[0])
    if len(time) - first < length:
        raise SndrError(f"{len(time) - first} records after {time[first] / 1000:g} ns, {length} needed")
    window = slice(first, first + length)
    step = np.diff(time[window])
    if np.any(np.abs(step - CLOCK_PS) > CLOCK_SLACK):
        where = first + int(np.argmax(np.abs(step - CLOCK_PS)))
        raise SndrError(f"records at {time[where] / 1000:g} and {time[where + 1] / 1000:g} ns "
                        f"are not consecutive clocks")
    if np.any(record["valid"][window] != 1):
        where = first + int(np.argmax(record["valid"][window] != 1))
        raise SndrError(f"the record at {time[where] / 1000:g} ns is not valid")
    # A ring never advances by a whole turn or none in range, so code 0 is a
    # stopped ring or a logic fault.
    if np.any(record["code"][window] == 0):
        where = first + int(np.argmax(record["code"][window] == 0))
        raise SndrError(f"code 0 at {time[where] / 1000:g} ns in the record")
    return first


def check_toggles(words):
    """Every sampler bit must have changed before the record (DR1)."""
    if len(words) < 2:
        raise SndrError("no records before the window to show the ring running")
    changed = np.bitwise_or.reduce(words[1:] ^ words[:-1])
    stuck = [k for k in range(STEPS) if not changed >> k & 1]
    if stuck:
        raise SndrError(f"ph bits {stuck} never toggled before the record")


def unwrap(phase, code):
    """Absolute phase in steps, checked against the code column."""
    advance = np.diff(phase) % PHASE_MODULUS
    if np.any(advance != code[1:]):
        where = int(np.nonzero(advance != code[1:])[0][0]) + 1
        raise SndrError(f"record {where} of the window: code {code[where]} does not match "
                        f"its phase difference {advance[where - 1]}")
    return phase[0] + np.concatenate(([0], np.cumsum(advance))).astype(float)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def fit_line(absolute, tone_bin=TONE_BIN):
    """Least-squares line of the phase, fitted with the tone and its harmonics."""
    n = np.arange(len(absolute), dtype=float)
    columns = [np.ones_like(n), n]
    for harmonic in range(1, HARMONICS + 1):
        angle = 2 * np.pi * harmonic * tone_bin * n / len(absolute)
        columns += [np.cos(angle), np.sin(angle)]
    solution, _, rank, _ = np.linalg.lstsq(np.column_stack(columns), absolute, rcond=None)
    if rank < len(columns):
        raise SndrError("the phase fit is rank deficient")
    return solution[0] + solution[1] * n


def shaped_spectrum(absolute, tone_bin=TONE_BIN):
    """FFT of the circular first difference of the phase, less its line."""
    residual = absolute - fit_line(absolute, tone_bin)
    return np.fft.fft(residual - np.roll(residual, 1))


def figures_of(spectrum, rail_tone_mv):
    power = np.abs(spectrum) ** 2
    signal = power[TONE_BIN]
    noise = power[list(NOISE_BINS)].sum()
    if not signal > 0:
        raise SndrError("no tone at bin 3")
    if not noise > 0:
        raise SndrError("no noise in band, SNDR cannot be computed")
    amplitude = 2 * np.abs(spectrum[TONE_BIN]) / len(spectrum)
    return {
        "sndr_db": 10 * np.log10(signal / noise),
        "hd2_dbc": 10 * np.log10(power[HD2_BIN] / signal) if power[HD2_BIN] > 0 else -np.inf,
        "tone_counts": amplitude,
        "gain_counts_per_mv": amplitude / rail_tone_mv,
    }


# ------------------------------------------------------------------------------
# Rail tone
# ------------------------------------------------------------------------------

TONE_LINE = re.compile(r"^rail_tone_mv = (\S+)\s*$", re.M)


def tone_in(text, where):
    found = TONE_LINE.findall(text)
    if len(found) != 1:
        raise SndrError(f"{where} holds {len(found)} lines of rail_tone_mv, 1 expected")
    try:
        value = float(found[0])
    except ValueError:
        raise SndrError(f"{where}: rail_tone_mv is not a number ('{found[0]}')")
    if not math.isfinite(value) or value <= 0:
        raise SndrError(f"{where}: rail_tone_mv of {found[0]} is not a tone")
    return value


def read_rail_tone(folder):
    """Tone amplitude at the rail pin in mV, as the deck wrote and printed it."""
    values = []
    for name in (RAIL_TONE, RUN_LOG):
        path = pathlib.Path(folder) / name
        if not path.is_file():
            raise SndrError(f"{path} is missing")
        values.append(tone_in(path.read_text(errors="replace"), path))
    written, printed = values
    if not math.isclose(written, printed, rel_tol=1e-9):
        raise SndrError(f"rail_tone_mv of {written:g} in {RAIL_TONE} differs from {printed:g} in {RUN_LOG}")
    return written


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def measure(path, rail_tone_mv, start_ps=START_PS):
    record = read_record(path)
    first = select_window(record, start_ps=start_ps)
    check_toggles(record["word"][:first])
    window = slice(first, first + LENGTH)
    absolute = unwrap(record["phase"][window], record["code"][window])
    figures = figures_of(shaped_spectrum(absolute), rail_tone_mv)
    figures["mean_steps"] = float(np.mean(record["code"][window]))
    figures["record_start_ns"] = record["time"][first] / 1000
    figures["rejected_words"] = int(np.count_nonzero(record["rejected"][window]))
    return figures


PRINTED = ("sndr_db", "gain_counts_per_mv", "hd2_dbc", "mean_steps", "record_start_ns", "rejected_words")


def print_figures(figures):
    for name in PRINTED:
        print(f"{name} = {figures[name]:.6g}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise SndrError("SIGNOFF_DIR is not set")
        folder = pathlib.Path(folder)
        check_run(folder)
        figures = measure(folder / RECORD, read_rail_tone(folder))
    except (SndrError, RecordError) as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
