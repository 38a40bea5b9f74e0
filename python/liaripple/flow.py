# ==============================================================================
# flow.py : slack, derate and routing figures of the logic's flow
# ==============================================================================

import math
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
STATUS  = "flow.status"
SUMMARY = "summary"
ROUTE   = "route.rpt"

SLACK_KEYS   = ("setup_slack_ns", "hold_slack_ns")
ARRIVAL_KEYS = ("late_arrival_ns", "early_arrival_ns")

# Each arrival is read to 1 fs and the sums are 40 to 110 ns, so the measured
# derate is good to about 0.002% and is rounded to 0.01%.
DERATE_DIGITS = 2

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{path}:{line}: '{text}' is not a number")
    if not math.isfinite(value):
        raise FlowError(f"{path}:{line}: '{text}' is not finite")
    return value


def read_corner(path, corner):
    """Slack and derate of one corner's report written by flow/report.tcl."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")
    fields = {}
    for line, text in enumerate(lines, start=1):
        words = text.split()
        if not words or words[0].startswith("#"):
            continue
        key, values = words[0], words[1:]
        if key in fields:
            raise FlowError(f"{path}:{line}: {key} is given twice")
        if key == "corner" and len(values) == 1:
            fields[key] = values[0]
        elif key in SLACK_KEYS and len(values) == 1:
            fields[key] = number(values[0], path, line)
        elif key in ARRIVAL_KEYS and len(values) == 2:
            fields[key] = [number(value, path, line) for value in values]
        else:
            raise FlowError(f"{path}:{line}: unexpected line '{text.strip()}'")

    missing = [key for key in ("corner",) + SLACK_KEYS + ARRIVAL_KEYS if key not in fields]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    if fields["corner"] != corner:
        raise FlowError(f"{path} is the report of corner '{fields['corner']}', not '{corner}'")

    for key in ARRIVAL_KEYS:
        derated, plain = fields[key]
        if not (derated > 0 and plain > 0):
            raise FlowError(f"{path}: {key} must be positive, got {derated:g} and {plain:g}")
    late_derated, late_plain = fields["late_arrival_ns"]
    early_derated, early_plain = fields["early_arrival_ns"]
    return {
        "setup_slack_ns": fields["setup_slack_ns"],
        "hold_slack_ns": fields["hold_slack_ns"],
        "late_derate_pct": 100 * (late_derated / late_plain - 1),
        "early_derate_pct": 100 * (1 - early_derated / early_plain),
    }


def read_route(path):
    """Violations left by the last iteration of the detailed router."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")
    counts = []
    for line, text in enumerate(lines, start=1):
        if not text.strip():
            continue
        match = VIOLATIONS.match(text.strip())
        if not match:
            raise FlowError(f"{path}:{line}: unexpected line '{text.strip()}'")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError(f"{path} holds no violation count of the detailed router")
    return counts[-1]


def read_status(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text().strip()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")
    if text != "0":
        raise FlowError(f"the flow failed: {path} holds '{text}'")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(folder):
    folder = pathlib.Path(folder)
    read_status(folder / STATUS)
    corners = [read_corner(folder / SUMMARY / f"{corner}.rpt", corner) for corner in CORNERS]
    derate = min(min(corner["late_derate_pct"], corner["early_derate_pct"]) for corner in corners)
    return {
        "setup_slack_ns": min(corner["setup_slack_ns"] for corner in corners),
        "hold_slack_ns": min(corner["hold_slack_ns"] for corner in corners),
        "derate_pct": round(derate, DERATE_DIGITS),
        "route_violations": read_route(folder / SUMMARY / ROUTE),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m liaripple.flow WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        found = figures(argv[0])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"derate_pct = {found['derate_pct']:.2f}")
    print(f"route_violations = {found['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
