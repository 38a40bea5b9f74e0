# ==============================================================================
# runlog.py : convergence checks on an ngspice log
# ==============================================================================

import re

from liaripple.records import RecordError

# A failed operating point does not stop ngspice: it goes on from a transient
# start and leaves latches metastable, so every bench that starts from an
# operating point refuses a log that shows one.
FAILURES = (
    r"gmin stepping failed",
    r"source stepping failed",
    r"transient op failed",
    r"no convergence",
    r"timestep too small",
    r"singular matrix",
    r"run simulation\(s\) aborted",
)


def check_log(text):
    """Raise RecordError when the log shows a failed or missing operating point."""
    if not text.strip():
        raise RecordError("the simulation log is empty")
    for pattern in FAILURES:
        match = re.search(pattern, text, flags=re.IGNORECASE)
        if match:
            line = text[:match.start()].count("\n") + 1
            raise RecordError(f"the simulation log shows '{match.group(0)}' at line {line}")
    if "Initial Transient Solution" not in text:
        raise RecordError("the simulation log holds no operating point")


def check_run(folder):
    path = folder / "run.log"
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    check_log(path.read_text(errors="replace"))
