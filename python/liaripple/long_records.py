# ==============================================================================
# long_records.py : model runs over long records, and their report
# ==============================================================================

import json
import os
import pathlib
import sys

import numpy as np

from liaripple import model, model_bench, sndr
from liaripple.records import RecordError

LENGTH        = 4096
TONE_BIN      = 48
TONE_HZ       = TONE_BIN * model.CLOCK_HZ / LENGTH
BAND_HZ       = 5e6
AMPLITUDES_MVPP = (10, 20, 40, 60, 80, 100, 120)
DROOP_MV      = (80, -80)
DROOP_S       = 50e-9
DROOP_START_S = 1e-6
JITTER_S      = 1e-12
TONE_RAIL_V   = model_bench.TONE_RAIL_V
SEED          = 4096
SETTLE_CLOCKS = 60
RESULT        = "long_records.json"
CORNERS       = ("tt", "slow", "fast")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def noise_bins(length=LENGTH, tone_bin=TONE_BIN):
    top = int(BAND_HZ * length * model.T_CLK)
    return [k for k in range(1, top + 1) if k != tone_bin]


def window_of(record_path, clocks):
    record = sndr.read_record(record_path)
    first = sndr.select_window(record, start_ps=SETTLE_CLOCKS * model.PERIOD_PS, length=clocks)
    window = slice(first, first + clocks)
    return record, window


def sndr_of(record_path, length=LENGTH, tone_bin=TONE_BIN):
    """In-band SNDR over 0 to 5 MHz of a long record of the logic."""
    record, window = window_of(record_path, length)
    absolute = sndr.unwrap(record["phase"][window], record["code"][window])
    spectrum = sndr.shaped_spectrum(absolute, tone_bin)
    power = np.abs(spectrum) ** 2
    value = 10 * np.log10(power[tone_bin] / power[noise_bins(length, tone_bin)].sum())
    return value, spectrum, int(np.count_nonzero(record["rejected"][window]))


def tone_parameters(parameters, rail_mvpp, tone_gain):
    trial = dict(parameters)
    trial.update({"tones": 1, "tone_v_1": rail_mvpp / 2e3 * tone_gain, "tone_hz_1": TONE_HZ,
                  "tone_rad_1": 0.0, "noise": 1, "seed": SEED, "jitter_s": JITTER_S})
    return trial


def droop(image, parameters, level_mv, tone_gain, folder):
    """A held rail step of level_mv for 50 ns: least and largest code, and
    whether the unwrapped phase still follows the ring after it."""
    trial = dict(parameters, tones=0, noise=0, pulse_v=level_mv * 1e-3 * tone_gain,
                 pulse_start_s=DROOP_START_S, pulse_stop_s=DROOP_START_S + DROOP_S)
    clocks = int((DROOP_START_S + DROOP_S) / model.T_CLK) + 100
    ring, path = model.run(image, trial, clocks, folder)
    record = sndr.read_record(path)
    valid = record["valid"] == 1
    stamps = record["time"][valid] - model.RECORD_LAG_PS
    index = np.searchsorted(ring["time"], stamps)
    keep = (index < len(ring["time"])) & (ring["time"][np.minimum(index, len(ring["time"]) - 1)] == stamps)
    phase = record["phase"][valid][keep]
    count = ring["count"][index[keep]]
    lost = np.unique((count - phase) % (1 << 16))
    advance = np.diff(ring["count"])
    return {"least_steps": int(advance.min()), "largest_steps": int(advance.max()),
            "rejected": int(np.count_nonzero(record["rejected"][valid])),
            "phase_follows": bool(len(lost) == 1)}


def run_corner(folder, header, netlist):
    options = model_bench.spice_options()
    model_bench.run_decks(("tuning", "ring_mismatch", "noise", "decision"), folder, header, netlist, options)
    parameters, _, deviations, tone_gain = model_bench.block_parameters(folder)
    parameters.update({f"mismatch_steps_{k}": deviations[k] for k in range(model.STEPS)})
    image = model.compile_model(folder / "model")
    clocks = SETTLE_CLOCKS + LENGTH + 10

    result = {"parameters": parameters, "tone_gain": tone_gain, "amplitude": {}}
    for mvpp in AMPLITUDES_MVPP:
        try:
            _, path = model.run(image, tone_parameters(parameters, mvpp, tone_gain), clocks,
                                folder / "model" / f"tone_{mvpp}")
            value, spectrum, rejected = sndr_of(path)
            result["amplitude"][str(mvpp)] = {"sndr_db": value, "rejected": rejected}
            if mvpp == 60:
                result["spectrum_db"] = list(20 * np.log10(np.abs(spectrum[:LENGTH // 2]) + 1e-30))
        except (RecordError, sndr.SndrError) as error:
            result["amplitude"][str(mvpp)] = {"failure": str(error)}
    result["droop"] = {}
    for level in DROOP_MV:
        try:
            result["droop"][str(level)] = droop(image, parameters, level, tone_gain,
                                                folder / "model" / f"droop_{level}")
        except (RecordError, sndr.SndrError) as error:
            result["droop"][str(level)] = {"failure": str(error)}
    return result


def main(environ=os.environ):
    try:
        folder = pathlib.Path(environ["SIGNOFF_DIR"])
        result = run_corner(folder, pathlib.Path(environ["SIGNOFF_HEADER"]),
                            pathlib.Path(environ["SIGNOFF_NETLIST"]))
    except KeyError as error:
        print(f"records: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (RecordError, model.ModelError, sndr.SndrError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    (folder / RESULT).write_text(json.dumps(result, indent=1, default=float))
    for mvpp, figures in result["amplitude"].items():
        if "sndr_db" in figures:
            print(f"sndr_{mvpp}mvpp_db = {figures['sndr_db']:.3f}")
    for level, figures in result["droop"].items():
        if "least_steps" in figures:
            name = "plus" if int(level) > 0 else "minus"
            print(f"droop_{name}_least_steps = {figures['least_steps']}")
            print(f"droop_{name}_largest_steps = {figures['largest_steps']}")
    return 0


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def load(folder):
    results = {}
    for corner in CORNERS:
        path = pathlib.Path(folder) / corner / "spec" / "records" / corner / RESULT
        if not path.is_file():
            raise RecordError(f"{path} is missing: the run at {corner} failed")
        results[corner] = json.loads(path.read_text())
    return results


def report(results, command):
    lines = [
        ".. generated by python/liaripple/long_records.py from the runs of "
        f"`{command}`; do not edit",
        "",
        "Long records of the model",
        "=========================",
        "",
        f"Each corner's model takes its parameters from the same block decks as the model bench "
        f"(extracted core), with the stage deviations of the ring's fixed-seed mismatch run, its noise on "
        f"and {JITTER_S * 1e12:g} ps rms of clock jitter. The tone is bin {TONE_BIN} of {LENGTH} clocks "
        f"({TONE_HZ / 1e6:.5f} MHz), and SNDR is taken over 0 to 5 MHz after {SETTLE_CLOCKS} clocks "
        f"of settling. Every figure in this file comes from the model.",
        "",
        "The table gives the SNDR in dB against the rail tone's amplitude, up to full scale (80 mVpp) "
        "and past it. A failed run is given with its reason.",
        "",
    ]
    header = ["Rail tone (mVpp)"] + list(CORNERS)
    rows = []
    for mvpp in AMPLITUDES_MVPP:
        row = [str(mvpp)]
        for corner in CORNERS:
            figures = results[corner]["amplitude"][str(mvpp)]
            row.append(f"{figures['sndr_db']:.1f}" if "sndr_db" in figures else f"failed: {figures['failure']}")
        rows.append(row)
    lines += table(header, rows)
    lines += [
        "",
        f"The droop rows hold the rail {DROOP_MV[0]} mV above and below its mean for "
        f"{DROOP_S * 1e9:g} ns, with no tone and the noise off. They give the least and largest "
        "advance a clock, the rejected words, and whether the logic's unwrapped phase still "
        "follows the ring after the step.",
        "",
    ]
    header = ["Case"] + list(CORNERS)
    rows = []
    for level in DROOP_MV:
        row = [f"{level:+d} mV for {DROOP_S * 1e9:g} ns"]
        for corner in CORNERS:
            figures = results[corner]["droop"][str(level)]
            if "failure" in figures:
                row.append(f"failed: {figures['failure']}")
            else:
                row.append(f"{figures['least_steps']} to {figures['largest_steps']} steps, "
                           f"{figures['rejected']} rejected, "
                           f"phase {'follows' if figures['phase_follows'] else 'lost'}")
        rows.append(row)
    lines += table(header, rows)
    return "\n".join(lines) + "\n"


def table(header, rows):
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    out = [rule, " ".join(str(h).ljust(w) for h, w in zip(header, widths)), rule]
    out += [" ".join(str(c).ljust(w) for c, w in zip(row, widths)) for row in rows]
    out.append(rule)
    return out


def finish(plt, figure, axis, path, title, xlabel, ylabel, legend=True):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    if legend:
        axis.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plots(results, folder):
    """SNDR against amplitude, the spectrum at tt, and the tuning curve of
    each corner's block fit."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder = pathlib.Path(folder)

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        points = [(mvpp, results[corner]["amplitude"][str(mvpp)].get("sndr_db")) for mvpp in AMPLITUDES_MVPP]
        points = [(x, y) for x, y in points if y is not None]
        axis.plot([x for x, _ in points], [y for _, y in points], marker="o", label=corner)
    axis.axvline(80, color="grey", linestyle=":")
    finish(plt, figure, axis, folder / "model_sndr_amplitude.png", "Model, 4096 clocks",
           "rail tone (mVpp)", "SNDR 0-5 MHz (dB)")

    spectrum = np.array(results["tt"]["spectrum_db"])
    spectrum -= spectrum[TONE_BIN]
    frequency = np.arange(len(spectrum)) / (LENGTH * model.T_CLK) / 1e6
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(frequency[1:], spectrum[1:], linewidth=0.6)
    axis.axvline(BAND_HZ / 1e6, color="grey", linestyle=":")
    finish(plt, figure, axis, folder / "model_spectrum_tt.png", "Model at tt, 60 mVpp, 4096 clocks",
           "frequency (MHz)", "dBc", legend=False)

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    rail_mv = np.linspace(-80, 80, 161)
    for corner in CORNERS:
        p = results[corner]["parameters"]
        v = rail_mv * 1e-3 * results[corner]["tone_gain"]
        f = p["f0_hz"] + p["k1_hz_per_v"] * v + p["k2_hz_per_v2"] * v ** 2 + p["k3_hz_per_v3"] * v ** 3
        axis.plot(rail_mv, model.STEPS * f * model.T_CLK, label=corner)
    for limit in (1, 15):
        axis.axhline(limit, color="grey", linestyle=":")
    axis.axvspan(-TONE_RAIL_V * 1e3, TONE_RAIL_V * 1e3, color="grey", alpha=0.1)
    finish(plt, figure, axis, folder / "model_tuning.png", "Tuning curve of the model's block fit",
           "rail offset (mV)", "advance (steps a clock)")


def write_report(argv):
    if len(argv) != 4:
        print("usage: python -m liaripple.long_records report RUNS REPORT PLOTS", file=sys.stderr)
        return 2
    _, runs, target, plot_folder = argv
    try:
        results = load(runs)
    except (RecordError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    pathlib.Path(target).write_text(report(results, "make long-records"))
    plots(results, plot_folder)
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "report":
        sys.exit(write_report(sys.argv[1:]))
    sys.exit(main())
