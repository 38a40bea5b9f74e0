# ==============================================================================
# diff_report.py : doc/differential.rst from the revision's runs
# ==============================================================================

import argparse
import csv
import math
import pathlib
import re
import subprocess
import sys
import tomllib

from liaripple.records import RecordError

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = ROOT / "benches" / "differential.toml"
FIGURE = re.compile(r"^(\w+) = (-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|-?inf|nan)\s*$", re.M)
LOGS = ("run.log", "post.log", "command.log")

# the figure that a finished run of each bench prints
KEYS = {"sndr": "sndr_db", "sndr_small": "gain_counts_per_mv", "sndr_levers": "sndr_db",
        "tuning": "steps_min", "startup": "startup_ns", "input": "corner_khz",
        "noise": "input_noise_uv", "decision": "decision_ns"}

BLOCKS = ("input_a", "input_b", "gm", "bias", "ring_a", "ring_b", "bank_a", "bank_b")
SMALL_GAIN_PCT = 10
LEVER_DB = 0.5

TUNING = ("a_centre_steps", "b_centre_steps", "a_gain_counts_per_mv", "b_gain_counts_per_mv",
          "code_gain_counts_per_mv", "a_m_per_mv", "b_m_per_mv", "a_k2_over_k1", "b_k2_over_k1",
          "code_k2_over_k1", "a_k3_over_k1", "b_k3_over_k1", "code_k3_over_k1",
          "a_steps_diff_m80", "a_steps_diff_p80", "b_steps_diff_m80", "b_steps_diff_p80",
          "a_steps_cm_m80", "a_steps_cm_p80", "b_steps_cm_m80", "b_steps_cm_p80",
          "margin_low_steps", "margin_high_steps", "common_mode_rejection_db",
          "step_gain_counts_per_mv", "step_gain_error_pct")
SNDR = ("sndr_db", "gain_counts_per_mv", "power_mw", "sndr_a_db", "sndr_b_db", "mean_steps_a",
        "mean_steps_b", "least_steps_a", "most_steps_a", "least_steps_b", "most_steps_b",
        "phase_hd2_dbc", "code_bin6_dbc", "code_bin9_dbc", "rejected_words", "run_seconds")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def figures_of(text):
    found = {}
    for name, value in FIGURE.findall(text):
        found[name] = float(value)
    return found


def read_runs(spec):
    """{bench: {run: figures}} from every run folder under spec/, and the
    last error line of each run that printed none of its figures."""
    spec = pathlib.Path(spec)
    if not spec.is_dir():
        raise RecordError(f"{spec} is missing")
    runs, failures = {}, {}
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        bench, run = folder.parent.name, folder.name
        found = {}
        text = ""
        for name in LOGS:
            path = folder / name
            if path.is_file():
                text += path.read_text(errors="replace") + "\n"
                found.update(figures_of(path.read_text(errors="replace")))
        runs.setdefault(bench, {})[run] = found
        if KEYS.get(bench) not in found:
            errors = re.findall(r"^(?:\w+: |Error).*$", text, re.M)
            failures[(bench, run)] = errors[-1] if errors else f"no {KEYS.get(bench)} printed"
    if not runs:
        raise RecordError(f"{spec} holds no run folder")
    return runs, failures


def read_values(path):
    """(row, where) -> value from signoff's values.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RecordError(f"{path} lacks its columns")
        for line in reader:
            try:
                values[(line["row"], line["where"])] = float(line["value"])
            except ValueError:
                raise RecordError(f"{path}: '{line['value']}' is not a number") from None
    return values


def read_status(path):
    """about -> status from signoff's table.md."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    status = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise RecordError(f"{path}: unexpected line '{line}'")
        status[cells[0]] = cells[7]
    return status


# ------------------------------------------------------------------------------
# Comparisons of the project's own
# ------------------------------------------------------------------------------

def small_record(runs):
    """Gain of the 6 mVpp record against the 60 mVpp record, in percent, at
    every corner that has both."""
    result = {}
    for run, small in runs.get("sndr_small", {}).items():
        large = runs.get("sndr", {}).get(run, {})
        if "gain_counts_per_mv" in small and "gain_counts_per_mv" in large:
            result[run] = 100 * (small["gain_counts_per_mv"] / large["gain_counts_per_mv"] - 1)
    return result


def levers(runs):
    """Time saved and SNDR moved by the speed levers at every corner that has
    both runs, and whether the lever may be kept there."""
    result = {}
    for run, fast in runs.get("sndr_levers", {}).items():
        plain = runs.get("sndr", {}).get(run, {})
        if all(name in record for record in (plain, fast) for name in ("run_seconds", "sndr_db")):
            saved = 100 * (1 - fast["run_seconds"] / plain["run_seconds"])
            moved = fast["sndr_db"] - plain["sndr_db"]
            result[run] = (saved, moved, saved > 0 and abs(moved) < LEVER_DB)
    return result


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def number(value):
    if value is None:
        return "--"
    if isinstance(value, float) and not math.isfinite(value):
        return str(value)
    if abs(value) >= 100 or float(value).is_integer():
        return f"{value:.1f}" if not float(value).is_integer() else f"{int(value)}"
    return f"{value:.4g}"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows]
    return "\n".join(lines + [rule, ""])


def bench_table(runs, bench, names):
    """Figures of every run of a bench, under the part that made the run."""
    columns = sorted(runs.get(bench, {}))
    if not columns:
        return "Not run in these parts.\n"
    rows = [["part"] + [runs[bench][run].get("part", "--") for run in columns]]
    rows += [[name] + [number(runs[bench][run].get(name)) for run in columns] for name in names]
    return table(["Figure"] + columns, rows)


def part_name(spec):
    """A part is named by its folder, build/differential/PART/spec."""
    return pathlib.Path(spec).parent.name


def gather(specs):
    """Each part's rows and statuses, the runs of all parts with a later
    part's run replacing an earlier one of the same name, and the failures
    of every part. A folder that is missing stands as a failed part, so that
    the report still shows the others."""
    parts, runs, failures = {}, {}, {}
    for spec in map(pathlib.Path, specs):
        part = part_name(spec)
        if not spec.is_dir():
            failures[(part, "every bench", "every run")] = f"{spec} is missing: not run"
            continue
        part_runs, part_failures = read_runs(spec)
        parts[part] = (read_values(spec / "values.csv"), read_status(spec / "table.md"), set(part_runs))
        for bench, records in part_runs.items():
            for run, found in records.items():
                runs.setdefault(bench, {})[run] = {**found, "part": part}
                failed = (bench, run) in part_failures
                if failed:
                    failures[(part, bench, run)] = part_failures[(bench, run)]
    if not parts:
        raise RecordError("none of the spec folders exists")
    return parts, runs, failures


def report(specs, source, revision, config=CONFIG):
    with open(config, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    parts, runs, failures = gather(specs)

    out = ["Differential revision: stage 4 runs", "=" * 35, "",
           f"Generated by python/liaripple/diff_report.py from the runs of ``{source}`` on "
           f"{revision}. Every figure comes from the schematic of the revision (section 9 of the "
           "architecture), with estimated wire loads, outside CI. The noise figures are estimates "
           "from .noise at the operating point.", ""]

    out += ["1 Rows and targets", "-" * 18, "",
            "The table below gives every row of benches/differential.toml, the specification's "
            "limits first and the revision's targets (stretch rows, which gate nothing) after, "
            "with the status that ``signoff sim`` printed for each part of the runs that gave "
            f"the row a figure (parts: {', '.join(parts)}; a later part reran benches of an "
            "earlier one, and sections 2 to 5 give the later run).", ""]
    lines = []
    for row in rows:
        bound = " to ".join(part for part in (
            f"{row['min']} min" if "min" in row else "", f"{row['max']} max" if "max" in row else "") if part)
        shown = False
        for part, (values, status, benches) in parts.items():
            found = [(where, value) for (name, where), value in values.items() if name == row["name"]]
            if not found and row["figure"].split(".")[0] not in benches:
                continue
            figures = ", ".join(f"{number(value)} ({where})" for where, value in sorted(found)) or "no figure"
            lines.append([row["name"], bound, part, figures, status.get(row["about"], "no status")])
            shown = True
        if not shown:
            lines.append([row["name"], bound, "--", "no figure", "not run in these parts"])
    out.append(table(["Row", "Limit", "Part", "Figures", "Status"], lines))

    out += ["2 Conversion", "-" * 12, "",
            "The SNDR bench converts a 60 mVpp rail tone with gnd quiet. The table below gives its "
            "figures at each corner and mismatch sample. HD2 of the phases comes from the two "
            "rings' unquantised phases, and bins 6 and 9 of the code are printed only.", ""]
    out.append(bench_table(runs, "sndr", SNDR))
    out += ["The table below gives each block's supply current in uA over the record.", ""]
    out.append(bench_table(runs, "sndr", tuple(f"{block}_ua" for block in BLOCKS)))

    out += ["3 Small record and speed levers", "-" * 31, "",
            f"The 6 mVpp record's gain must stay within {SMALL_GAIN_PCT}% of the 60 mVpp record's. "
            f"A speed lever is kept where it cuts the time and moves the SNDR by less than "
            f"{LEVER_DB} dB.", ""]
    small = small_record(runs)
    fast = levers(runs)
    lines = []
    for run in sorted(set(small) | set(fast)):
        gain = small.get(run)
        saved, moved, keep = fast.get(run, (None, None, None))
        seconds = [runs.get(bench, {}).get(run, {}).get("run_seconds") for bench in ("sndr", "sndr_levers")]
        origin = "/".join(runs.get(bench, {}).get(run, {}).get("part", "--") for bench in ("sndr", "sndr_levers"))
        lines.append([run, number(gain), "within" if gain is not None and abs(gain) <= SMALL_GAIN_PCT
                      else ("--" if gain is None else "outside"),
                      number(seconds[0]), number(seconds[1]), origin,
                      number(saved), number(moved), "--" if keep is None else ("yes" if keep else "no")])
    if not lines:
        out += ["Neither record ran in these parts.", ""]
    else:
        out.append(table(["Run", "Small gain (%)", "10%", "Plain (s)", "Levers (s)", "Parts",
                          "Time saved (%)", "SNDR moved (dB)", "Keep"], lines))
    out += ["The run times are wall times of one thread each, with the other runs of the same parts "
            "sharing the 8 cores; a plain run and a lever run of different parts ran under different "
            "loads.", ""]

    out += ["4 Tuning", "-" * 8, "",
            "The tuning bench steps rail against gnd and both together. The table below gives each "
            "ring's and the code's curve and range.", ""]
    out.append(bench_table(runs, "tuning", TUNING))

    out += ["5 Start-up, input, noise and decision", "-" * 37, "",
            "The table below gives the remaining benches' figures.", ""]
    for bench, names in (("startup", ("startup_a_ns", "startup_b_ns", "startup_ns")),
                         ("input", ("corner_a_khz", "corner_b_khz", "corner_khz")),
                         ("noise", ("input_network_uv", "transconductor_uv", "ring_uv", "input_noise_uv")),
                         ("decision", ("decision_ns",))):
        out.append(f"{bench}:")
        out.append("")
        out.append(bench_table(runs, bench, names))

    out += ["6 Failed runs", "-" * 13, ""]
    if failures:
        out += ["The runs below printed an error or no figure.", ""]
        out.append(table(["Part", "Bench", "Run", "Last error"],
                         [[part, bench, run, message]
                          for (part, bench, run), message in sorted(failures.items())]))
    else:
        out += ["No run failed.", ""]
    return "\n".join(out)


def revision_label():
    """The commit, and whether the revision's sources differ from it."""
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "rtl", "python"],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    return f"commit {revision}" + (" with uncommitted changes" if dirty else "")


def read_labels(paths):
    """The labels that make wrote when each part's sim started."""
    labels = []
    for path in map(pathlib.Path, paths):
        if not path.is_file():
            raise RecordError(f"{path} is missing")
        label = path.read_text().strip()
        if not label.startswith("commit "):
            raise RecordError(f"{path} holds no commit")
        if label not in labels:
            labels.append(label)
    return " and ".join(labels)


def main(argv=None):
    parser = argparse.ArgumentParser(description="report of the revision's runs")
    parser.add_argument("--label", action="store_true",
                        help="print the commit label of the tree and stop, for make to keep with a run")
    parser.add_argument("--revision", nargs="+", default=[],
                        help="the label files written when the runs started")
    parser.add_argument("out", nargs="?")
    parser.add_argument("source", nargs="?", help="the command that made the runs")
    parser.add_argument("specs", nargs="*", help="the spec folders of the runs")
    args = parser.parse_args(argv)
    try:
        if args.label:
            print(revision_label())
            return 0
        if not (args.out and args.source and args.specs and args.revision):
            raise RecordError("give the output, the source, the spec folders and the label files")
        text = report(args.specs, args.source, read_labels(args.revision))
    except (RecordError, OSError, subprocess.CalledProcessError, KeyError) as error:
        print(f"diff_report: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
