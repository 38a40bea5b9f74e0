# ==============================================================================
# diff_startup.py : start-up of both rings after the supply ramp
# ==============================================================================

import os
import re
import sys

from liaripple import startup
from liaripple.records import RecordError, read_wrdata, run_folder
from liaripple.runlog import check_run

RINGS = ("a", "b")


def ring_columns(columns, ring):
    """The record's columns of one ring, under the names that startup.py reads."""
    view = {}
    for name, values in columns.items():
        match = re.fullmatch(rf"(x?s\d+[._])p{ring}(\d+)", name)
        if match:
            view[f"{match.group(1)}p{match.group(2)}"] = values
        elif re.fullmatch(r"x?s\d+[._](vdda|rail)", name):
            view[name] = values
    return view


def results(t, columns):
    """Start-up of every scenario for each ring: {(ring, scenario): (seconds, phase)}."""
    found = {}
    for ring in RINGS:
        for name, value in startup.scenario_results(t, ring_columns(columns, ring)).items():
            found[(ring, name)] = value
    return found


def worst(found):
    stalled = [f"ring {ring} in {name} ({phase})" for (ring, name), (_, phase) in sorted(found.items())
               if phase]
    if stalled:
        raise startup.StartupError(f"not oscillating at full swing by the end of the record: "
                                   f"{', '.join(stalled)}")
    key = max(found, key=lambda item: found[item][0])
    return found[key][0], key


def main(environ=os.environ):
    try:
        folder = run_folder(environ)
        check_run(folder)
        t, columns = read_wrdata(folder / "startup.txt")
        found = results(t, columns)
        for (ring, name), (seconds, phase) in sorted(found.items()):
            state = f"{seconds * 1e9:.2f} ns" if phase is None else f"p{ring}{phase[1:]} never starts"
            print(f"startup: ring {ring}, scenario {name} ({startup.SCENARIOS[name]}): {state}",
                  file=sys.stderr)
        value, (ring, name) = worst(found)
    except RecordError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for ring in RINGS:
        own = max(seconds for (which, _), (seconds, _) in found.items() if which == ring)
        print(f"startup_{ring}_ns = {own * 1e9:.4f}")
    print(f"startup: worst ring {ring}, scenario {name}", file=sys.stderr)
    print(f"startup_ns = {value * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
