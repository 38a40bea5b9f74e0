# ==============================================================================
# diff_bench.py : revision's conversion bench with metered blocks
# ==============================================================================

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

from liaripple import diff_sndr, sndr
from liaripple.records import RecordError
from liaripple.runlog import check_run

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOP = ROOT / "cells" / "liaripple_diff.spice"
DECK = ROOT / "benches" / "differential" / "sndr.sp"
BANK = ROOT / "cells" / "sampler_bank.spice"
TOP_INCLUDE = ".include cells/liaripple_diff.spice"
BANK_INCLUDE = ".include cells/sampler_bank.spice"
SUBCKT = "liaripple_diff"
INSTANCE = "xdut"
WINDOW = ("200n", "1480n")

# Speed levers of the transient: the trapezoidal rule with a bounded step
# and the KLU solver. ngspice's KLU breaks .noise, but this deck has none.
LEVERS = ".options method=trap klu"
LEVER_STEP = "50p"


# ------------------------------------------------------------------------------
# Metered top netlist
# ------------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def metered_top(text, subckt=SUBCKT, supply="vdda"):
    """The top netlist with every block's supply pin fed through its own 0 V
    source, named vm_INSTANCE. Returns the text and the instance names."""
    lines = logical_lines(text)
    try:
        start = next(i for i, line in enumerate(lines)
                     if re.match(rf"\.subckt\s+{subckt}\b", line, re.I))
        end = next(i for i in range(start, len(lines)) if re.match(r"\.ends\b", lines[i], re.I))
    except StopIteration:
        raise RecordError(f"the top netlist holds no whole subcircuit {subckt}") from None
    if supply not in lines[start].split()[2:]:
        raise RecordError(f"{supply} is not a port of {subckt}")
    out = lines[:start + 1]
    names = []
    for line in lines[start + 1:end]:
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("x"):
            out.append(line)
            continue
        nodes = [token for token in tokens[1:] if "=" not in token][:-1]
        if supply not in nodes:
            out.append(line)
            continue
        name = tokens[0].lower()
        out.append(f"vm_{name} {supply} {supply}_{name} 0")
        out.append(" ".join(f"{supply}_{name}" if token == supply and index > 0 else token
                            for index, token in enumerate(tokens)))
        names.append(name)
    if not names:
        raise RecordError(f"no instance of {subckt} connects to {supply}")
    return "\n".join(out + lines[end:]) + "\n", names


def meter_lines(names, instance=INSTANCE):
    probes = " ".join(f"i(v.{instance}.vm_{name})" for name in names)
    currents = []
    for name in names:
        currents.append(f"meas tran {name}_current avg i(v.{instance}.vm_{name}) "
                        f"from={WINDOW[0]} to={WINDOW[1]}")
        currents.append(f"let {name}_ua = {name}_current * 1e6")
        currents.append(f'echo "{name.removeprefix("x")}_ua = $&{name}_ua"')
    return probes, "\n".join(currents)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def build_deck(folder, header, netlist, tone=None, levers=False):
    top, names = metered_top(TOP.read_text())
    (folder / "top_metered.spice").write_text(top)
    lines = DECK.read_text().splitlines()
    body = "\n".join(lines[1:])
    for include, path in ((TOP_INCLUDE, folder / "top_metered.spice"), (BANK_INCLUDE, BANK)):
        if body.count(include) != 1:
            raise RecordError(f"{DECK} must include {include.split()[-1]} once")
        body = body.replace(include, f".include {path}")
    probes, currents = meter_lines(names)
    body = body.replace("@meters@", probes).replace("@currents@", currents)
    body = body.replace("$ROOT", str(ROOT))
    if tone is not None:
        body, count = re.subn(r"^\.param tone\s*=.*$", f".param tone  = {tone}", body, flags=re.M)
        if count != 1:
            raise RecordError(f"{DECK} holds no single .param tone")
    if levers:
        body, count = re.subn(r"^tran 20p 1500n$", f"tran 20p 1500n 0 {LEVER_STEP}", body, flags=re.M)
        if count != 1:
            raise RecordError(f"{DECK} holds no single tran line to bound")
        body = body.replace(".options reltol=1e-3", f".options reltol=1e-3\n{LEVERS}")
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", body, ""])
    (folder / "run.sp").write_text(text)
    return names


def run(folder):
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise RecordError(f"ngspice failed in {folder}")
    check_run(folder)
    return seconds


def printed(log, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise RecordError(f"run.log holds {len(found)} lines of {name}, 1 expected")
    return float(found[0])


def main(argv=None, environ=os.environ):
    parser = argparse.ArgumentParser(description="revision's conversion bench")
    parser.add_argument("--tone", help="tone amplitude at the rail, as a SPICE value")
    parser.add_argument("--levers", action="store_true", help="trapezoidal rule, bounded step, KLU")
    args = parser.parse_args(argv)
    try:
        try:
            folder = pathlib.Path(environ["SIGNOFF_DIR"])
            header = pathlib.Path(environ["SIGNOFF_HEADER"])
            netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
        except KeyError as error:
            raise RecordError(f"{error.args[0]} is not set") from None
        names = build_deck(folder, header, netlist, args.tone, args.levers)
        seconds = run(folder)
        log = (folder / "run.log").read_text(errors="replace")
        supply = printed(log, "supply_v")
        figures = diff_sndr.measure(folder, sndr.read_rail_tone(folder), supply)
        figures["power_mw"] = printed(log, "power_mw")
        for name in names:
            key = f"{name.removeprefix('x')}_ua"
            figures[key] = printed(log, key)
    except (RecordError, sndr.SndrError, OSError) as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"run_seconds = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
