# ==============================================================================
# model_bench.py : model parameters from block runs, and model figures
# ==============================================================================

import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

from liaripple import decision, model, noise, sndr, tuning
from liaripple.records import RecordError, crossings, read_wrdata
from liaripple.runlog import check_run

ROOT = model.ROOT
CONFIG = ROOT / "signoff" / "liaripple.toml"

DECKS = {
    "tuning": ROOT / "benches" / "model" / "tuning.sp",
    "ring_mismatch": ROOT / "benches" / "model" / "ring_mismatch.sp",
    "noise": ROOT / "benches" / "noise.sp",
    "decision": ROOT / "benches" / "decision.sp",
}
BLOCK_DECKS = tuple(DECKS)

STEPS         = model.STEPS
TONE_HZ       = 3 * model.CLOCK_HZ / 256
TONE_RAIL_V   = 0.030
MISMATCH_SEED = 7
MISMATCH_WINDOW_S = 60e-9
SPREAD_STARTS = 32
CLOSED_FORM_LENGTH = 256

# The sampler's decision at 1 mV overdrive is met well inside half a clock
# (decision bench), so the model's metastability window is the time in which
# the buffered phases move by 1 mV.
DECISION_OVERDRIVE_V = 1e-3


class BenchError(RecordError):
    pass


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def spice_options():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    text, count = re.subn(r"^(\.lib\s+\S+cornerMOS(?:lv|hv)\.lib\s+mos_\w\w)\s*$", r"\1_mismatch",
                          text, flags=re.M)
    if count != 2:
        raise BenchError("the header has no MOS corner sections to give mismatch")
    text, count = re.subn(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
    if count != 1:
        raise BenchError("the header sets no seed")
    return text


def write_deck(folder, deck, header, netlist, options):
    lines = pathlib.Path(deck).read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}",
                      f".options {options}", body, ""])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)


def start_deck(folder):
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT)


def finish_deck(process, folder, solved=None):
    if process.wait() != 0:
        raise BenchError(f"ngspice failed in {folder}")
    if solved is None:
        check_run(folder)
    else:
        check_run(folder, solved=solved)


def run_decks(names, folder, header, netlist, options, seed=MISMATCH_SEED):
    """Runs the decks one after another, each in its own folder."""
    for name in names:
        deck_header = header
        if name == "ring_mismatch":
            deck_header = folder / "mismatch_header.spice"
            deck_header.write_text(mismatch_header(pathlib.Path(header).read_text(), seed))
        write_deck(folder / name, DECKS[name], deck_header, netlist, options)
        finish_deck(start_deck(folder / name), folder / name,
                    solved=r"^ring_node_v\s*=" if name == "noise" else None)


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def pair_crossings(t, columns, window):
    """Instants where b(k+8) rises through b(k), the decisions of sampler k,
    in time order, with their k."""
    keep = (t >= window[0]) & (t <= window[1])
    times = t[keep]
    found = []
    for k in range(STEPS):
        name, other = f"b{(k + STEPS // 2) % STEPS}", f"b{k}"
        for node in (name, other):
            if node not in columns:
                raise BenchError(f"the record lacks {node}")
        edges = crossings(times, columns[name][keep] - columns[other][keep], 0.0, +1)
        if len(edges) < 3:
            raise BenchError(f"sampler {k} sees {len(edges)} rising crossings in the window")
        found += [(edge, k) for edge in edges]
    found.sort()
    instants = np.array([edge for edge, _ in found])
    samplers = np.array([k for _, k in found])
    if np.any((np.diff(samplers) - 1) % STEPS != 0):
        raise BenchError("the samplers' crossings do not follow one another in order: "
                         "the phases are not in order")
    return instants, samplers


def fit_phase(instants, samplers, tone_hz, harmonics):
    """Least-squares fit of the ring's phase in steps at the crossings,
    s(t) = P + a t / T + the tone's harmonics, with the delay deviation of
    each sampler but the first as an unknown. Threshold k is crossed at
    s = 16 n + k + d(k)."""
    reached = samplers[0] + np.arange(len(samplers), dtype=float)
    t = instants - instants[0]
    columns = [np.ones_like(t), t / model.T_CLK]
    for harmonic in range(1, harmonics + 1):
        angle = 2 * np.pi * harmonic * tone_hz * instants
        columns += [np.sin(angle), np.cos(angle)]
    for k in range(1, STEPS):
        columns.append(-(samplers == k).astype(float))
    solution, _, rank, _ = np.linalg.lstsq(np.column_stack(columns), reached, rcond=None)
    if rank < len(columns):
        raise BenchError("the phase fit is rank deficient")
    deviations = np.concatenate(([0.0], solution[2 + 2 * harmonics:]))
    if np.max(np.abs(deviations)) > 0.5:
        raise BenchError(f"stage deviations of up to {np.max(np.abs(deviations)):.2f} steps: "
                         f"the phases are not in order")
    return solution[:2 + 2 * harmonics], deviations


def stage_deviations(t, columns, window):
    """Delay deviation in steps of each sampler's decision against sampler
    0, and the mean frequency, over a window of steady running."""
    instants, samplers = pair_crossings(t, columns, window)
    solution, deviations = fit_phase(instants, samplers, 1.0, 0)
    return deviations, solution[1] / (STEPS * model.T_CLK)


def tone_of(t, signal, tone_hz, window):
    """Complex amplitude of the tone in a signal over the window."""
    keep = (t >= window[0]) & (t <= window[1])
    angle = 2 * np.pi * tone_hz * t[keep]
    basis = np.column_stack([np.ones(np.count_nonzero(keep)), np.cos(angle), np.sin(angle)])
    solution, _, _, _ = np.linalg.lstsq(basis, signal[keep], rcond=None)
    return solution[1] - 1j * solution[2]


def tuning_parameters(path, tone_hz=None, rail_amplitude=None):
    """Tuning curve at the tone from the ring's phase over one tone period:
    f0, k1, k2 and k3 of the cubic, and the lags of the squared and cubed
    input.

    With v = A cos(psi) at the gate, the frequency holds f0 + k2 A^2/2,
    (k1 A + 3/4 k3 A^3) cos(psi) - 3/4 lag3 w A^3 sin(psi),
    k2 A^2/2 cos(2 psi) - lag A^2 w sin(2 psi) and
    k3 A^3/4 cos(3 psi) - 3/4 lag3 w A^3 sin(3 psi). The lag terms,
    lag d(v^2)/dt and lag3 d(v^3)/dt, are the control nodes' delay, which
    follows the current that the signal modulates. A plain delay of the
    control path turns the whole tone and stays out of the lags."""
    tone_hz = tone_hz or TONE_HZ
    rail_amplitude = rail_amplitude or TONE_RAIL_V
    t, columns = read_wrdata(path)
    window = (t[-1] - 1 / tone_hz - 2e-9, t[-1] - 2e-9)
    instants, samplers = pair_crossings(t, columns, window)
    solution, deviations = fit_phase(instants, samplers, tone_hz, 3)
    omega = 2 * np.pi * tone_hz
    f_mean = solution[1] / (STEPS * model.T_CLK)

    # phase harmonic Re[S_h exp(j h w t)] with S_h = d - j c, frequency j h w S_h / 16
    harmonics = {}
    for harmonic in (1, 2, 3):
        c, d = solution[2 * harmonic], solution[2 * harmonic + 1]
        harmonics[harmonic] = 1j * harmonic * omega * (d - 1j * c) / STEPS
    gate = tone_of(t, columns["vg"] - columns["vb"], tone_hz, window)
    amplitude = abs(gate)
    lead = float(np.angle(harmonics[1] / gate))
    sign = 1.0 if abs(lead) < np.pi / 2 else -1.0

    # lag3 d(v^3)/dt adds j 3/4 lag3 w A^3 to the fundamental as well, so
    # the input angle and the third harmonic are found together
    lag3 = 0.0
    for _ in range(4):
        quadrature = 0.75 * lag3 * omega * amplitude ** 3
        in_phase = sign * np.sqrt(max(abs(harmonics[1]) ** 2 - quadrature ** 2, 0.0))
        theta = np.angle(harmonics[1]) - np.arctan2(quadrature, in_phase)
        third = harmonics[3] * np.exp(-3j * theta)
        lag3 = third.imag / (0.75 * omega * amplitude ** 3)
    second = harmonics[2] * np.exp(-2j * theta)
    k2 = 2 * second.real / amplitude ** 2
    k3 = 4 * third.real / amplitude ** 3
    return {
        "f0_hz": f_mean - k2 * amplitude ** 2 / 2,
        "k1_hz_per_v": (in_phase - 0.75 * k3 * amplitude ** 3) / amplitude,
        "k2_hz_per_v2": k2,
        "k3_hz_per_v3": k3,
        "lag_hz_s_per_v2": second.imag / (amplitude ** 2 * omega),
        "lag_hz_s_per_v3": lag3,
        "tone_gain": amplitude / rail_amplitude,
        "slew_v_per_s": buffer_slew(t, columns, window),
    }, deviations


def buffer_slew(t, columns, window):
    """Slope of b8 - b0 where it rises through zero, the sampler's input."""
    keep = (t >= window[0]) & (t <= window[1])
    difference = columns["b8"][keep] - columns["b0"][keep]
    slope = np.gradient(difference, t[keep])
    near = np.abs(difference) < 0.1 * float(np.median(columns["vdda"]))
    rising = near & (slope > 0)
    if not np.any(rising):
        raise BenchError("no rising crossing of b8 through b0")
    return float(np.median(slope[rising]))


def mismatch_deviations(path):
    t, columns = read_wrdata(path)
    window = (t[-1] - MISMATCH_WINDOW_S, t[-1])
    deviations, _ = stage_deviations(t, columns, window)
    return deviations


def noise_densities(folder, k1):
    """White densities with the band power of the .noise runs, the ring's as
    frequency noise through k1."""
    gate, ring_gate, _ = noise.white_densities(*noise.read_parts(folder))
    return {"input_noise_v2_per_hz": gate, "fm_noise_hz2_per_hz": k1 ** 2 * ring_gate}


def decision_seconds(folder):
    record = decision.read_record(folder / decision.RECORD)
    worst, _ = decision.worst_decision(record)
    return worst


# ------------------------------------------------------------------------------
# Model figures
# ------------------------------------------------------------------------------

def own_gain(parameters, gate_amplitude, rail_amplitude):
    """Code amplitude per mV of rail ripple from the block runs alone."""
    fundamental = parameters["k1_hz_per_v"] + 0.75 * parameters["k3_hz_per_v3"] * gate_amplitude ** 2
    window = model.sinc(np.pi * TONE_HZ * model.T_CLK)
    return STEPS * model.T_CLK * abs(fundamental) * gate_amplitude * window / (rail_amplitude * 1e3)


def model_sndr(image, parameters, folder, start_stamp_ps, clocks):
    """SNDR of the logic's record of a model run, over the window that starts
    at the given stamp."""
    _, record_path = model.run(image, parameters, clocks, folder)
    record = sndr.read_record(record_path)
    first = sndr.select_window(record, start_ps=start_stamp_ps)
    window = slice(first, first + sndr.LENGTH)
    absolute = sndr.unwrap(record["phase"][window], record["code"][window])
    return model.sndr_db(sndr.shaped_spectrum(absolute)), absolute


def agreement(image, folder, record_path, blocks, deviations, gate_amplitude):
    """Replays the transistor record from the centre of the states that
    reproduce it, and returns the figures of the replay."""
    absolute, times, spectrum, last_edge = model.record_window(record_path)
    k1_sign = 1.0 if blocks["k1_hz_per_v"] + 0.75 * blocks["k3_hz_per_v3"] * gate_amplitude ** 2 > 0 else -1.0
    lag = blocks.get("lag_hz_s_per_v2", 0.0)
    lag3 = blocks.get("lag_hz_s_per_v3", 0.0)
    margin, state, theta, _ = model.replay_state(absolute, times, TONE_HZ, gate_amplitude, k1_sign,
                                                 blocks["k2_hz_per_v2"], blocks["k3_hz_per_v3"],
                                                 deviations, lag=lag, lag3=lag3)
    base = {f"mismatch_steps_{k}": deviations[k] for k in range(STEPS)}
    parameters = model.replay_parameters(state, theta, times, gate_amplitude, TONE_HZ, k1_sign,
                                         blocks["k2_hz_per_v2"], blocks["k3_hz_per_v3"], base, lag=lag,
                                         lag3=lag3)
    start_stamp = int(round(times[0] * 1e12)) + model.RECORD_LAG_PS
    replay_db, replayed = model_sndr(image, parameters, folder, start_stamp, last_edge + 8)
    differences = np.diff(replayed) != np.diff(absolute)
    return {
        "transistor_sndr_db": model.sndr_db(spectrum),
        "replay_sndr_db": replay_db,
        "replay_margin_steps": margin,
        "replay_mismatched_samples": int(np.count_nonzero(differences)),
    }


def start_spread(image, parameters, folder):
    values = []
    for index in range(SPREAD_STARTS):
        trial = dict(parameters, start_steps=STEPS * index / SPREAD_STARTS)
        value, _ = model_sndr(image, trial, folder, sndr.START_PS, sndr.START_PS // model.PERIOD_PS + 300)
        values.append(value)
    return min(values), max(values)


def closed_form_error(image, parameters, deviations, folder):
    """Largest relative error, bin by bin, of the unquantised model against
    the closed form: the tuning harmonics without mismatch, and the Bessel
    spurs of the mismatch through a linear curve. The centre moves to its
    nearest bin so that every line falls on one."""
    trial = dict(parameters)
    trial["f0_hz"] = round(parameters["f0_hz"] * CLOSED_FORM_LENGTH * model.T_CLK) / (
        CLOSED_FORM_LENGTH * model.T_CLK)
    first = model.sample_times(1)[0]
    errors = []

    harmonics = {name: value for name, value in trial.items() if not name.startswith("mismatch_")}
    record, _ = model.run(image, harmonics, CLOSED_FORM_LENGTH + 1, folder)
    expected = model.tuning_spectrum(harmonics, CLOSED_FORM_LENGTH, first)
    errors.append(model.largest_relative_error(model.difference_spectrum(record["phase_steps"]),
                                               expected, sndr.TONE_BIN))

    spurs = dict(trial, k2_hz_per_v2=0.0, k3_hz_per_v3=0.0, lag_hz_s_per_v2=0.0, lag_hz_s_per_v3=0.0)
    spurs.update({f"mismatch_steps_{k}": deviations[k] for k in range(STEPS)})
    record, _ = model.run(image, spurs, CLOSED_FORM_LENGTH + 1, folder)
    expected = model.bessel_spectrum(spurs, deviations, CLOSED_FORM_LENGTH, first)
    errors.append(model.largest_relative_error(model.difference_spectrum(record["phase_steps"]),
                                               expected, sndr.TONE_BIN))
    return max(errors), errors


def hd3_dbc(image, parameters, folder):
    """HD3 of the unquantised model over 256 clocks."""
    record, _ = model.run(image, parameters, CLOSED_FORM_LENGTH + 1, folder)
    spectrum = np.abs(model.difference_spectrum(record["phase_steps"]))
    return 20 * np.log10(spectrum[3 * sndr.TONE_BIN] / spectrum[sndr.TONE_BIN])


# ------------------------------------------------------------------------------
# Parameters of a corner
# ------------------------------------------------------------------------------

def block_parameters(folder):
    """Model parameters of one corner from the block decks, which must have
    run in folder."""
    blocks, corner_deviations = tuning_parameters(folder / "tuning" / "model_tuning.txt")
    deviations = mismatch_deviations(folder / "ring_mismatch" / "ring_mismatch.txt")
    densities = noise_densities(folder / "noise", blocks["k1_hz_per_v"])
    decision_s = decision_seconds(folder / "decision")
    parameters = {name: blocks[name] for name in
                  ("f0_hz", "k1_hz_per_v", "k2_hz_per_v2", "k3_hz_per_v3", "lag_hz_s_per_v2",
                   "lag_hz_s_per_v3", "slew_v_per_s")}
    tone_gain = blocks["tone_gain"]
    parameters.update(densities)
    parameters.update({
        "clock_hz": model.CLOCK_HZ,
        "start_steps": 0.0,
        "decision_s": decision_s,
        "meta_window_s": DECISION_OVERDRIVE_V / blocks["slew_v_per_s"],
        "tones": 1,
        "tone_v_1": TONE_RAIL_V * tone_gain,
        "tone_hz_1": TONE_HZ,
        "tone_rad_1": 0.0,
    })
    parameters.update({f"mismatch_steps_{k}": corner_deviations[k] for k in range(STEPS)})
    return parameters, corner_deviations, deviations, tone_gain


def corner_model(folder, header, netlist, options):
    """Runs the block decks one after another and returns the compiled model
    with the corner's parameters."""
    run_decks(BLOCK_DECKS, folder, header, netlist, options)
    image = model.compile_model(folder / "model")
    parameters, corner_deviations, deviations, _ = block_parameters(folder)
    model.write_parameters(folder / "model_parameters.txt", parameters)
    return image, parameters, corner_deviations, deviations


# ------------------------------------------------------------------------------
# Agreement with a transistor record
# ------------------------------------------------------------------------------

def sndr_error_db(replay_db, transistor_db, model_gain, recorded_gain):
    """Model agreement and the gain term in it. The replay copies the
    recorded gain, so the block-derived gain is held to it here (DR11)."""
    for name, value in (("replay SNDR", replay_db), ("transistor SNDR", transistor_db)):
        if not math.isfinite(value):
            raise BenchError(f"the {name} of {value} is not a number")
    for name, value in (("block-derived", model_gain), ("recorded", recorded_gain)):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"the {name} gain of {value} is not a gain")
    gain_db = 20 * math.log10(model_gain / recorded_gain)
    return abs(replay_db - transistor_db) + abs(gain_db), gain_db


def comparison(image, folder, record_path, parameters, corner_deviations, recorded_gain):
    """The model's replay of a transistor record, and its agreement with it."""
    gate_amplitude = parameters["tone_v_1"]
    replay = agreement(image, folder, record_path, parameters, corner_deviations, gate_amplitude)
    gain = own_gain(parameters, gate_amplitude, TONE_RAIL_V)
    error, gain_db = sndr_error_db(replay["replay_sndr_db"], replay["transistor_sndr_db"], gain, recorded_gain)
    return dict(replay, model_gain_counts_per_mv=gain, gain_error_db=gain_db, sndr_error_db=error)


COMPARISON = (
    ("transistor_sndr_db",        ".4f"),
    ("replay_sndr_db",            ".4f"),
    ("replay_margin_steps",       ".4f"),
    ("replay_mismatched_samples", "d"),
    ("model_gain_counts_per_mv",  ".6g"),
    ("gain_error_db",             ".4f"),
    ("sndr_error_db",             ".4f"),
)


def print_comparison(figures):
    for name, form in COMPARISON:
        print(f"{name} = {figures[name]:{form}}")
    if figures["replay_margin_steps"] < 0:
        print(f"model: no state reproduces every sample, largest violation "
              f"{-figures['replay_margin_steps']:.4f} steps", file=sys.stderr)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run_environment(environ):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    for name in names:
        if not environ.get(name):
            raise BenchError(f"{name} is not set")
    return tuple(pathlib.Path(environ[name]) for name in names)


FAILURES = (RecordError, model.ModelError, sndr.SndrError, OSError, subprocess.SubprocessError)


def main(environ=os.environ):
    try:
        folder, header, netlist = run_environment(environ)
        image, parameters, corner_deviations, deviations = corner_model(folder, header, netlist,
                                                                        spice_options())
        error, errors = closed_form_error(image, parameters, deviations, folder / "model" / "closed_form")
        third = hd3_dbc(image, parameters, folder / "model" / "hd3")
        low, high = start_spread(image, dict(parameters), folder / "model" / "spread")
        gain = own_gain(parameters, parameters["tone_v_1"], TONE_RAIL_V)
    except FAILURES as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    print(f"model_gain_counts_per_mv = {gain:.6g}")
    print(f"model_sndr_low_db = {low:.4f}")
    print(f"model_sndr_high_db = {high:.4f}")
    print(f"closed_form_tuning_error = {errors[0]:.3e}")
    print(f"closed_form_spurs_error = {errors[1]:.3e}")
    print(f"centre_steps = {STEPS * parameters['f0_hz'] * model.T_CLK:.4f}")
    print(f"k2_over_k1 = {parameters['k2_hz_per_v2'] / parameters['k1_hz_per_v']:.4f}")
    print(f"k3_over_k1 = {parameters['k3_hz_per_v3'] / parameters['k1_hz_per_v']:.4f}")
    print(f"mismatch_rms_steps = {np.std(deviations):.5f}")
    print(f"decision_ns = {parameters['decision_s'] * 1e9:.4f}")
    print(f"closed_form_error = {error:.3e}")
    print(f"hd3_dbc = {third:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
