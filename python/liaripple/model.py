# ==============================================================================
# model.py : real-number model runs, closed form and replay
# ==============================================================================

import math
import pathlib
import subprocess

import numpy as np
from scipy import optimize, special

from liaripple import sndr

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = ("model/liaripple_model.sv", "model/liaripple_model_top.sv",
           "benches/cosim/liaripple_cosim.sv", "rtl/liaripple_logic.sv")

CLOCK_HZ  = 200e6
T_CLK     = 1 / CLOCK_HZ
STEPS     = 16
FIRST_PS  = 2500
PERIOD_PS = 5000

# A line of phase.txt is stamped one clock after the edge that sampled it
RECORD_LAG_PS = 5000

# Bins more than 120 dB below the tone are compared against that level
FLOOR_DBC = -120


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def compile_model(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / name) for name in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def write_parameters(path, parameters):
    lines = ["# model parameters, written by liaripple.model"]
    for name, value in parameters.items():
        value = float(value)
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}")
        lines.append(f"{name} {value:.17g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_model_record(path, clocks):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise ModelError(f"{path}:{number}: {len(fields)} fields, 5 expected")
        try:
            rows.append((int(fields[0]), int(fields[1]), float(fields[2]), int(fields[3]),
                         int(fields[4], 16)))
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number in '{line}'") from None
    if len(rows) != clocks:
        raise ModelError(f"{path} holds {len(rows)} clocks, {clocks} expected")
    columns = list(zip(*rows))
    return {
        "time": np.array(columns[0], dtype=np.int64),
        "count": np.array(columns[1], dtype=np.int64),
        "phase_steps": np.array(columns[2], dtype=float),
        "metastable": np.array(columns[3], dtype=np.int64),
        "word": np.array(columns[4], dtype=np.int64),
    }


def run(image, parameters, clocks, folder):
    """Runs the model and the logic for `clocks` clocks in `folder`. Returns
    the model's own record and the path of the logic's phase record."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_parameters(folder / "model.params", parameters)
    for name in ("model.txt", "phase.txt"):
        (folder / name).unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(pathlib.Path(image).resolve()),
                             "+model_params=model.params", f"+clocks={int(clocks)}"],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "$finish called" not in result.stdout:
        raise ModelError(f"the model run in {folder} failed:\n{result.stdout}{result.stderr}")
    return read_model_record(folder / "model.txt", clocks), folder / "phase.txt"


def sample_times(clocks):
    return (FIRST_PS + PERIOD_PS * np.arange(clocks)) * 1e-12


# ------------------------------------------------------------------------------
# Closed form
# ------------------------------------------------------------------------------

def sinc(x):
    return np.sinc(x / np.pi)


def difference_spectrum(phase_steps):
    """DFT of the first difference of N + 1 phase samples."""
    phase_steps = np.asarray(phase_steps, dtype=float)
    return np.fft.fft(np.diff(phase_steps))


def place(spectrum, frequency_hz, amplitude, first_time_s):
    """Adds the DFT of amplitude * exp(j 2 pi f t_n) over n = 1 .. N, where
    t_n = first_time_s + n T, to the bin that f falls on."""
    length = len(spectrum)
    bins = frequency_hz * length * T_CLK
    index = int(round(bins))
    if abs(bins - index) > 1e-9:
        raise ModelError(f"{frequency_hz:g} Hz is not on a bin of {length} clocks")
    spectrum[index % length] += length * amplitude * np.exp(
        2j * np.pi * frequency_hz * (first_time_s + T_CLK))


def tuning_spectrum(parameters, length, first_time_s):
    """Closed-form DFT of the first difference of the phase in steps for one
    tone through the cubic tuning curve. Each harmonic is weighted by the
    sinc of the window over which the ring integrates (architecture, section
    3.7)."""
    f0, k1, k2, k3 = (parameters[name] for name in
                      ("f0_hz", "k1_hz_per_v", "k2_hz_per_v2", "k3_hz_per_v3"))
    amplitude, tone_hz, theta = (parameters[name] for name in ("tone_v_1", "tone_hz_1", "tone_rad_1"))
    omega = 2 * np.pi * tone_hz
    spectrum = np.zeros(length, dtype=complex)
    spectrum[0] += length * STEPS * T_CLK * (f0 + k2 * amplitude ** 2 / 2)
    terms = {1: k1 * amplitude + 0.75 * k3 * amplitude ** 3,
             2: k2 * amplitude ** 2 / 2,
             3: k3 * amplitude ** 3 / 4}
    for harmonic, coefficient in terms.items():
        # the window [t - T, t] of cos(h(w t + theta)) is centred half a clock back
        weight = STEPS * T_CLK * coefficient * sinc(harmonic * omega * T_CLK / 2)
        rotation = np.exp(1j * harmonic * (theta - omega * T_CLK / 2))
        place(spectrum, harmonic * tone_hz, weight * rotation / 2, first_time_s)
        place(spectrum, -harmonic * tone_hz, weight * np.conj(rotation) / 2, first_time_s)

    # lag d(v^2)/dt integrates to the difference of lag A^2/2 cos(2 psi), and
    # lag3 d(v^3)/dt to that of lag3 A^3 (3 cos(psi) + cos(3 psi)) / 4
    lags = {2: parameters.get("lag_hz_s_per_v2", 0.0) * amplitude ** 2 / 2,
            1: 0.75 * parameters.get("lag_hz_s_per_v3", 0.0) * amplitude ** 3,
            3: 0.25 * parameters.get("lag_hz_s_per_v3", 0.0) * amplitude ** 3}
    for harmonic, coefficient in lags.items():
        weight = STEPS * coefficient * np.exp(1j * harmonic * theta) \
            * (1 - np.exp(-1j * harmonic * omega * T_CLK))
        place(spectrum, harmonic * tone_hz, weight / 2, first_time_s)
        place(spectrum, -harmonic * tone_hz, np.conj(weight) / 2, first_time_s)
    return spectrum


def mismatch_coefficients(deviations):
    """Fourier coefficients (cos, sin) of e(s), the trigonometric
    interpolant of the negated stage deviations less their mean."""
    deviations = np.asarray(deviations, dtype=float)
    if deviations.shape != (STEPS,):
        raise ModelError(f"{deviations.size} stage deviations, {STEPS} expected")
    error = -(deviations - deviations.mean())
    k = np.arange(STEPS)
    cosines, sines = [], []
    for m in range(1, STEPS // 2 + 1):
        scale = 1 / STEPS if m == STEPS // 2 else 2 / STEPS
        cosines.append(scale * np.sum(error * np.cos(2 * np.pi * m * k / STEPS)))
        sines.append(0.0 if m == STEPS // 2 else scale * np.sum(error * np.sin(2 * np.pi * m * k / STEPS)))
    return np.array(cosines), np.array(sines)


def bessel_spectrum(parameters, deviations, length, first_time_s):
    """Closed-form DFT of the first difference of the measured phase for one
    tone through a linear tuning curve, with the stage deviations. The
    phase modulation turns each harmonic m of e(s) into a family of lines at
    m f0 + n f_tone with amplitudes J_n(2 pi m beta / 16)."""
    f0, k1, start = parameters["f0_hz"], parameters["k1_hz_per_v"], parameters["start_steps"]
    amplitude, tone_hz, theta = (parameters[name] for name in ("tone_v_1", "tone_hz_1", "tone_rad_1"))
    omega = 2 * np.pi * tone_hz
    beta = STEPS * k1 * amplitude / omega
    base = start - beta * np.sin(theta)
    spectrum = np.zeros(length, dtype=complex)

    # s(t) = base + 16 f0 t + beta sin(w t + theta)
    spectrum[0] += length * STEPS * f0 * T_CLK
    difference = 1 - np.exp(-1j * omega * T_CLK)
    place(spectrum, tone_hz, beta * np.exp(1j * theta) * difference / 2j, first_time_s)
    place(spectrum, -tone_hz, -beta * np.exp(-1j * theta) * np.conj(difference) / 2j, first_time_s)

    # e(s) = sum over m of Re[(a_m - j b_m) exp(j 2 pi m s / 16)]
    cosines, sines = mismatch_coefficients(deviations)
    for m in range(1, STEPS // 2 + 1):
        weight = cosines[m - 1] - 1j * sines[m - 1]
        if weight == 0:
            continue
        z = 2 * np.pi * m * beta / STEPS
        reach = int(abs(z) + 60)
        for n in range(-reach, reach + 1):
            coefficient = weight * np.exp(2j * np.pi * m * base / STEPS) * special.jv(n, z) \
                * np.exp(1j * n * theta)
            frequency = m * f0 + n * tone_hz
            difference = 1 - np.exp(-2j * np.pi * frequency * T_CLK)
            place(spectrum, frequency, coefficient * difference / 2, first_time_s)
            place(spectrum, -frequency, np.conj(coefficient * difference) / 2, first_time_s)
    return spectrum


def largest_relative_error(measured, expected, tone_bin):
    """Largest |measured - expected| over the bins, each relative to the
    expected bin, or to the floor below the tone where that is larger."""
    measured = np.asarray(measured)
    expected = np.asarray(expected)
    if measured.shape != expected.shape:
        raise ModelError("the spectra differ in length")
    floor = abs(expected[tone_bin]) * 10 ** (FLOOR_DBC / 20)
    if not floor > 0:
        raise ModelError("the closed form has no tone")
    scale = np.maximum(np.abs(expected), floor)
    return float(np.max(np.abs(measured - expected) / scale))


# ------------------------------------------------------------------------------
# Replay of a transistor record
# ------------------------------------------------------------------------------

def invert_measured(target, deviations):
    """s with s + e(s) = target, by Newton's method; e bends the phase by
    well under a step, so s + e(s) rises monotonically."""
    cosines, sines = mismatch_coefficients(deviations)
    m = np.arange(1, STEPS // 2 + 1)
    target = np.asarray(target, dtype=float)
    s = target.copy()
    for _ in range(50):
        angle = 2 * np.pi * np.outer(s, m) / STEPS
        value = s + (np.cos(angle) @ cosines + np.sin(angle) @ sines) - target
        slope = 1 + (2 * np.pi * m / STEPS * (-np.sin(angle) * cosines + np.cos(angle) * sines)).sum(axis=1)
        if np.any(slope <= 0):
            raise ModelError("the stage deviations fold the phase back")
        s -= value / slope
        if np.max(np.abs(value)) < 1e-12:
            return s
    raise ModelError("the inverse of the measured phase did not converge")


def harmonic_terms(times, amplitude, theta, tone_hz, k2, k3, lag=0.0, lag3=0.0):
    """Phase in steps of the second and third harmonics of the tuning curve
    and of its lags."""
    omega = 2 * np.pi * tone_hz
    angle = omega * times + theta
    return STEPS * (k2 * amplitude ** 2 / (4 * omega) * np.sin(2 * angle)
                    + lag * amplitude ** 2 / 2 * np.cos(2 * angle)
                    + k3 * amplitude ** 3 / (12 * omega) * np.sin(3 * angle)
                    + lag3 * amplitude ** 3 / 4 * np.cos(3 * angle))


def centre_state(absolute, times, tone_hz, deviations, harmonics):
    """Largest margin r and the state at the centre of the set with
    q_i + r <= m(s_i) and m(s_i) <= q_i + 1 - r for every sample, where
    s_i = P + a i + e2 (i/N)^2 + e3 (i/N)^3 + c sin(w t_i) + d cos(w t_i) + h_i.
    The terms in e2 and e3 follow a slow drift of the advance over the
    record. A negative r is the largest violation where no state reproduces
    every sample."""
    absolute = np.asarray(absolute, dtype=float)
    low = invert_measured(absolute, deviations) - harmonics
    high = invert_measured(absolute + 1, deviations) - harmonics
    index = np.arange(len(absolute), dtype=float)
    scaled = index / len(absolute)
    omega = 2 * np.pi * tone_hz
    basis = np.column_stack([np.ones_like(index), index, scaled ** 2, scaled ** 3,
                             np.sin(omega * times), np.cos(omega * times)])
    ones = np.ones((len(absolute), 1))
    width = basis.shape[1]
    upper = np.vstack([np.hstack([basis, ones]), np.hstack([-basis, ones])])
    bound = np.concatenate([high, -low])
    result = optimize.linprog(c=[0] * width + [-1], A_ub=upper, b_ub=bound,
                              bounds=[(None, None)] * width + [(None, 1)], method="highs")
    if result.status != 0:
        raise ModelError(f"the replay's linear programme failed: {result.message}")
    return result.x[width], result.x[:width]


def replay_state(absolute, times, tone_hz, amplitude, k1_sign, k2, k3, deviations, rounds=4, lag=0.0,
                 lag3=0.0):
    """Start state of a record: the centre of the states that reproduce every
    sample, with the harmonics of the tuning curve held at their block values
    and their phase following the fitted tone."""
    harmonics = np.zeros(len(absolute))
    for _ in range(rounds):
        margin, state = centre_state(absolute, times, tone_hz, deviations, harmonics)
        theta, _ = tone_angle(state[4], state[5], amplitude, tone_hz, k1_sign, lag3)
        harmonics = harmonic_terms(times, amplitude, theta, tone_hz, k2, k3, lag, lag3)
    return margin, state, theta, harmonics


def tone_angle(c, d, amplitude, tone_hz, k1_sign, lag3=0.0):
    """Input angle theta and fundamental K1 A / w of the phase term
    c sin(w t) + d cos(w t), which is 16 (K1 A / w sin(psi)
    + 3/4 lag3 A^3 cos(psi)) with psi = w t + theta."""
    omega = 2 * np.pi * tone_hz
    quadrature = 0.75 * lag3 * amplitude ** 3
    total = math.hypot(c, d) / STEPS
    if total <= abs(quadrature):
        raise ModelError("the tone's phase term is smaller than its lag part")
    in_phase = k1_sign * math.sqrt(total ** 2 - quadrature ** 2)
    # c sin + d cos = 16 R sin(w t + beta); 16 (P sin(psi) + Q cos(psi)) = 16 R sin(psi + atan2(Q, P))
    beta = math.atan2(d, c)
    theta = beta - math.atan2(quadrature, in_phase)
    return theta, in_phase


def replay_parameters(state, theta, times, amplitude, tone_hz, k1_sign, k2, k3, base, lag=0.0, lag3=0.0):
    """Model parameters that put the model's phase on the replayed state at
    the record's sample times. base holds the parameters that stay."""
    offset, advance, e2, e3, c, d = state
    omega = 2 * np.pi * tone_hz
    _, in_phase = tone_angle(c, d, amplitude, tone_hz, k1_sign, lag3)
    fundamental = omega * in_phase
    k1 = (fundamental - 0.75 * k3 * amplitude ** 3) / amplitude
    first = times[0]
    span = len(times) * T_CLK

    # the drift polynomial in t - t0, written as one in t from t = 0
    drift2 = 3 * e3 / (STEPS * span ** 3)
    drift1 = 2 * e2 / (STEPS * span ** 2) - 2 * drift2 * first
    f0 = (advance / T_CLK - 2 * e2 * first / span ** 2 + 3 * e3 * first ** 2 / span ** 3) / STEPS \
        - k2 * amplitude ** 2 / 2

    def model_phase(t, start):
        # the model's closed form from t = 0
        angle = omega * t + theta
        return start + STEPS * ((f0 + k2 * amplitude ** 2 / 2) * t + drift1 * t ** 2 / 2 + drift2 * t ** 3 / 3
                                + fundamental / omega * (np.sin(angle) - np.sin(theta))
                                + k2 * amplitude ** 2 / (4 * omega) * (np.sin(2 * angle) - np.sin(2 * theta))
                                + k3 * amplitude ** 3 / (12 * omega) * (np.sin(3 * angle) - np.sin(3 * theta))
                                + lag * amplitude ** 2 * (np.cos(angle) ** 2 - np.cos(theta) ** 2)
                                + lag3 * amplitude ** 3 * (np.cos(angle) ** 3 - np.cos(theta) ** 3))

    wanted = offset + c * np.sin(omega * first) + d * np.cos(omega * first) \
        + harmonic_terms(np.array([first]), amplitude, theta, tone_hz, k2, k3, lag, lag3)[0]
    start = wanted - model_phase(first, 0.0)
    parameters = dict(base)
    parameters.update({"f0_hz": f0, "k1_hz_per_v": k1, "k2_hz_per_v2": k2, "k3_hz_per_v3": k3,
                       "lag_hz_s_per_v2": lag, "lag_hz_s_per_v3": lag3, "drift_hz_per_s": drift1, "drift_hz_per_s2": drift2,
                       "start_steps": start, "tones": 1, "tone_v_1": amplitude,
                       "tone_hz_1": tone_hz, "tone_rad_1": theta})
    return parameters


def record_window(path):
    """Absolute phase, sample times and figures of a phase record's window."""
    record = sndr.read_record(path)
    first = sndr.select_window(record)
    window = slice(first, first + sndr.LENGTH)
    absolute = sndr.unwrap(record["phase"][window], record["code"][window])
    stamps = record["time"][window]
    edges = np.round((stamps - RECORD_LAG_PS - FIRST_PS) / PERIOD_PS)
    times = (FIRST_PS + PERIOD_PS * edges) * 1e-12
    spectrum = sndr.shaped_spectrum(absolute)
    return absolute, times, spectrum, int(edges[-1])


def sndr_db(spectrum):
    power = np.abs(spectrum) ** 2
    return 10 * np.log10(power[sndr.TONE_BIN] / power[list(sndr.NOISE_BINS)].sum())
