# ==============================================================================
# sndr_states.py : converter record from a chosen ring start state
# ==============================================================================

import os
import pathlib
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

# Each run is read as one 256-clock record from each of these starts, every
# 5 ns from 100 to 250 ns, and the lowest record is held to the row. The
# record stamps a word with its sampling edge and the logic writes it later:
# a run to 1540 ns wrote its last word for the edge at 1522.5 ns, one short of
# the record from 250 ns, so the run goes on 30 ns past the last record's
# length.
RECORD_STARTS_NS = tuple(range(100, 251, 5))
WRITE_LAG_NS     = 30
STOP             = f"{max(RECORD_STARTS_NS) + sndr.LENGTH * sndr.CLOCK_PS // 1000 + WRITE_LAG_NS}n"

# Each ph drives the logic's input at the top level: here one kit inverter,
# on a supply of its own so that the IP's supply current stays the IP's.
LOAD_CELL  = "sg13g2_inv_1"
STDCELLS   = pathlib.Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# The deck's sources that a corner may change: the tone's phase at t = 0
# (0 starts at the rail's mean going up, 180 going down), the resistance in
# series with vdda, and the time of the clock's first rising edge. Where the
# corner gives none, the deck's own stands.
SOURCES = ("tone_phase", "vdda_ohm", "clock_edge_ns")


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


def load_lines(stdcells):
    """One kit inverter on each ph, its output left open."""
    lines = ["* each ph loaded by the logic's input, one kit inverter",
             f".include {stdcells}",
             "vload    load_vdd  0  {vdd}"]
    lines += [f"xload{k:<3d} load{k} ph{k} load_vdd 0 {LOAD_CELL}" for k in range(PHASES)]
    return "\n".join(lines) + "\n"


def given(value, own, unit=""):
    """The corner's value as the deck writes it, or the deck's own."""
    return own if value is None else f"{value:g}{unit}"


def states_deck(text, start, stdcells, tone_phase=None, vdda_ohm=None, clock_edge_ns=None):
    """The sndr deck with every phase set from the start state, the step
    bound and reltol above, the run long enough for the last record, each ph
    loaded, and the reference the specification's 10 uA alone: the resistor
    beside the source, which adds current at the operating point, is left
    out. The tone's phase, vdda's series resistance and the clock's first
    edge are the corner's where it gives them."""
    if tone_phase not in (None, 0, 180):
        raise StatesError(f"tone phase of {tone_phase} degrees: 0 or 180 expected")
    values = " ".join(f"v(xdut.{node})={value}" for node, value in start_state(start).items())
    sign = "-" if tone_phase == 180 else ""
    text = replace_once(text, r"^\.ic .*$", lambda _: f".ic {values}", "initial-condition lines")
    text = replace_once(text, r"^\.options reltol=\S+[ \t]*$", f".options reltol={RELTOL}", "reltol options")
    text = replace_once(text, r"^rref .*$", "* rref left out: iref is 10 uA exactly", "reference resistors")
    text = replace_once(text, r"^(rdd\s+vdd_src\s+vdda\s+)(\S+)[ \t]*$",
                        lambda m: m.group(1) + given(vdda_ohm, m.group(2)), "vdda resistors")
    text = replace_once(text, r"^(vrail\s+rail_src\s+0\s+sin\(\{vrail\} )(\{tone\})",
                        lambda m: f"{m.group(1)}{{{sign}tone}}", "rail tones")
    text = replace_once(text, r"^(vclk\s+clk_src\s+0\s+pulse\(0 \{vdd\} )(\S+)",
                        lambda m: m.group(1) + given(clock_edge_ns, m.group(2), "n"),
                        "clock pulses")
    text = replace_once(text, r"^(\.include cells/liaripple\.spice)$",
                        lambda m: load_lines(stdcells) + "\n" + m.group(1), "top-level includes")
    return replace_once(text, r"^tran \S+ \S+[ \t]*$", f"tran {STEP_BOUND} {STOP}", "transient lines")


def record_figures(path, rail_tone_mv, starts=RECORD_STARTS_NS):
    """The figures of each record, named with its start in ns, those of the
    record with the lowest SNDR, named _lowest, and the least gain of any
    record."""
    found = {}
    lowest = None
    for start in starts:
        figures = sndr.measure(path, rail_tone_mv, start_ps=start * 1000)
        found |= {f"{name}_r{start}": figures[name] for name in sndr.PRINTED}
        if lowest is None or (figures["sndr_db"], start) < (lowest["sndr_db"], lowest["start"]):
            lowest = dict(figures, start=start)
    if lowest is None:
        raise StatesError("no record start given")
    found |= {f"{name}_lowest": lowest[name] for name in sndr.PRINTED}
    found["gain_least_counts_per_mv"] = min(found[f"gain_counts_per_mv_r{start}"] for start in starts)
    return found


def start_of(environ):
    text = environ.get("SIGNOFF_START", "").strip()
    if not text:
        raise StatesError("SIGNOFF_START is not set")
    try:
        return int(text)
    except ValueError:
        raise StatesError(f"SIGNOFF_START of '{text}' is not a phase")


def sources_of(environ):
    """The source details that the corner gives."""
    found = {}
    for name in SOURCES:
        text = environ.get(f"SIGNOFF_{name.upper()}", "").strip()
        if not text:
            continue
        try:
            found[name] = float(text)
        except ValueError:
            raise StatesError(f"SIGNOFF_{name.upper()} of '{text}' is not a number")
    return found


def stdcells_of(environ):
    root = environ.get("PDK_ROOT", "").strip()
    if not root:
        raise StatesError("PDK_ROOT is not set")
    path = pathlib.Path(root) / STDCELLS
    if not path.is_file():
        raise StatesError(f"{path} is missing")
    return path


def main(environ=os.environ):
    try:
        folder, header, netlist = model_bench.run_environment(environ)
        start = start_of(environ)
        sources = sources_of(environ)
        stdcells = stdcells_of(environ)
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "states.sp"
        deck.write_text(states_deck(DECK.read_text(), start, stdcells, **sources))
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
