# ==============================================================================
# sndr_states.py : converter record from a chosen ring start state
# ==============================================================================

import os
import re
import sys

from liaripple import model_bench, sndr
from liaripple.sndr_bench import deck_figures

DECK   = model_bench.ROOT / "benches" / "sndr.sp"
PHASES = 16

# A tighter step bound and reltol than the sign-off deck's, which read bin 6
# about 2 dB low at 20 ps.
STEP_BOUND = "10p"
RELTOL     = "1e-4"

# Each run is read as one record from each of these starts, every one held
# to its row. The record stamps a word with its sampling edge and the logic
# writes it later: a run to 1540 ns wrote its last word for the edge at
# 1522.5 ns, one short of the record from 250 ns, so the run goes on 30 ns
# past the last record's length.
RECORD_STARTS_NS = (200, 250)
WRITE_LAG_NS     = 30
STOP             = f"{max(RECORD_STARTS_NS) + sndr.LENGTH * sndr.CLOCK_PS // 1000 + WRITE_LAG_NS}n"


class StatesError(sndr.SndrError):
    pass


def start_state(start):
    """Initial voltage of each phase for a ring holding one edge: eight
    phases low from p<start>, the other eight high."""
    if not 0 <= start < PHASES:
        raise StatesError(f"start {start} is not a phase of the ring")
    low = {(start + k) % PHASES for k in range(PHASES // 2)}
    return {f"p{k}": "0" if k in low else "{vdd}" for k in range(PHASES)}


def replace_once(text, pattern, replacement, what):
    text, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise StatesError(f"the deck holds {count} {what}, 1 expected")
    return text


def states_deck(text, start):
    """The sndr deck with every phase set from the start state, the step
    bound and reltol above, the run long enough for the last record, and the
    reference the specification's 10 uA alone: the resistor beside the
    source, which adds current at the operating point, is left out."""
    values = " ".join(f"v(xdut.{node})={value}" for node, value in start_state(start).items())
    text = replace_once(text, r"^\.ic .*$", lambda _: f".ic {values}", "initial-condition lines")
    text = replace_once(text, r"^\.options reltol=\S+[ \t]*$", f".options reltol={RELTOL}", "reltol options")
    text = replace_once(text, r"^rref .*$", "* rref left out: iref is 10 uA exactly", "reference resistors")
    return replace_once(text, r"^tran \S+ \S+[ \t]*$", f"tran {STEP_BOUND} {STOP}", "transient lines")


def record_figures(path, rail_tone_mv, starts=RECORD_STARTS_NS):
    """The figures of each record, named with its start in ns."""
    found = {}
    for start in starts:
        figures = sndr.measure(path, rail_tone_mv, start_ps=start * 1000)
        found |= {f"{name}_r{start}": figures[name] for name in sndr.PRINTED}
    return found


def start_of(environ):
    text = environ.get("SIGNOFF_START", "").strip()
    if not text:
        raise StatesError("SIGNOFF_START is not set")
    try:
        return int(text)
    except ValueError:
        raise StatesError(f"SIGNOFF_START of '{text}' is not a phase")


def main(environ=os.environ):
    try:
        folder, header, netlist = model_bench.run_environment(environ)
        start = start_of(environ)
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "states.sp"
        deck.write_text(states_deck(DECK.read_text(), start))
        model_bench.write_deck(folder, deck, header, netlist, model_bench.spice_options())
        model_bench.finish_deck(model_bench.start_deck(folder), folder)
        printed = deck_figures(folder)
        figures = record_figures(folder / sndr.RECORD, sndr.read_rail_tone(folder))
    except model_bench.FAILURES as failure:
        print(f"sndr_states: {failure}", file=sys.stderr)
        return 1

    for name, value in printed.items():
        print(f"{name} = {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
