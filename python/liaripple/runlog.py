# ==============================================================================
# runlog.py : convergence checks on an ngspice log
# ==============================================================================

import re

from liaripple.records import RecordError

# A failed operating point does not stop ngspice: it goes on from a transient
# start and leaves latches metastable, so every bench that starts from an
# operating point refuses a log that shows one. ngspice also goes on after an
# error in a control line or a measure, which voids a deck run under signoff,
# so such a line fails the log too.
FAILURES = (
    r"gmin stepping failed",
    r"source stepping failed",
    r"transient op failed",
    r"no convergence",
    r"timestep too small",
    r"singular matrix",
    r"run simulation\(s\) aborted",
    r"(?m)^\s*error\b",
)


TRANSIENT_START = r"Initial Transient Solution"


def check_log(text, solved=TRANSIENT_START):
    """Raise RecordError when the log shows a failed or missing operating point.
    solved is a pattern that only a solved operating point prints: the
    transient's initial solution, or for a bench without a transient a
    value that the deck prints from its operating point."""
    if not text.strip():
        raise RecordError("the simulation log is empty")
    for pattern in FAILURES:
        match = re.search(pattern, text, flags=re.IGNORECASE)
        if match:
            line = text[:match.start()].count("\n") + 1
            raise RecordError(f"the simulation log shows '{match.group(0)}' at line {line}")
    if not re.search(solved, text, flags=re.MULTILINE):
        raise RecordError("the simulation log holds no operating point")


def check_run(folder, solved=TRANSIENT_START):
    path = folder / "run.log"
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    check_log(path.read_text(errors="replace"), solved)


# signoff takes a figure from the start of a line, so a measure's trailing
# from= and to= fields do not hide it
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")


def printed_figures(text, pattern=FIGURE):
    """Every figure that a deck printed, by name, the last value of a name kept."""
    found = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found
