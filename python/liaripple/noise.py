# ==============================================================================
# noise.py : input-referred noise estimate from .noise runs
# ==============================================================================

import os
import re
import sys

import numpy as np

from liaripple import model
from liaripple.records import RecordError, read_wrdata, run_folder
from liaripple.runlog import check_run

BAND_HZ   = (0.1e6, 5e6)
NODE_BAND = (0.25, 0.75)

# ngspice has no periodic noise analysis, so the ring enters as the current
# noise of one starved inverter's conducting path at its switching point. Each
# of the 16 transitions in a period integrates that noise over one stage
# delay, which gives a white frequency noise S_f = f0^2 S_i / I^2, the same as
# a current noise S_i on the starving current itself. Referred through the
# mirror ratio to ictl, it is divided by the transconductance like the
# transconductor's own output noise.
#
# The bench joins one pull-down and one pull-up path at one node, so the
# node's current noise is twice that of one path in power. It holds the
# stage's masters and bias tree too. The PMOS copy and the floor mirrors
# reach the ring only there, while the centre path and the control master
# are counted again by the transconductor part, which errs high by a few
# percent of the ring part. The mirror ratio is read from the stage's ground
# return, which also carries the keepers' tail (an eighth of a path), so the
# ring part reads about 12% low against a ratio of the path alone.


# ------------------------------------------------------------------------------
# Ring stage
# ------------------------------------------------------------------------------

def stage_current_noise(f, node_current):
    """(f, A/rtHz) of one conducting path, from the short-circuit current
    noise of the node where a pull-down and a pull-up path meet."""
    node_current = np.asarray(node_current, dtype=float)
    if np.any(node_current <= 0) or not np.all(np.isfinite(node_current)):
        raise RecordError("the ring stage's current noise is not a positive number")
    return f, node_current / np.sqrt(2)


def operating_point(text, supply_name="supply_v", node_name="ring_node_v"):
    """The ring node and supply that the deck prints from its operating point.
    The node must sit near the switching point."""
    values = {}
    for name in (supply_name, node_name):
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, flags=re.MULTILINE)
        if not match:
            raise RecordError(f"the simulation log lacks {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise RecordError(f"the simulation log's {name} is not a number") from None
    low, high = (share * values[supply_name] for share in NODE_BAND)
    if not low <= values[node_name] <= high:
        raise RecordError(f"the ring stage's node sits at {values[node_name]:.3f} V, "
                          f"outside {low:.3f} to {high:.3f} V, not at its switching point")
    return values[node_name], values[supply_name]


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def band_power(frequency, density, band=BAND_HZ):
    """Integral of a power density over the band, by the trapezoid rule on
    the simulated points with the band edges interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise RecordError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                          f"not the band {low:g} to {high:g} Hz")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise RecordError("the noise density is negative or not a number")
    inside = (frequency > low) & (frequency < high)
    log_f = np.log(frequency)
    edges = np.interp(np.log([low, high]), log_f, density)
    f = np.concatenate(([low], frequency[inside], [high]))
    d = np.concatenate(([edges[0]], density[inside], [edges[1]]))
    return float(np.trapezoid(d, f))


def band_average(frequency, value, band=BAND_HZ):
    return band_power(frequency, value, band) / (band[1] - band[0])


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def estimate(input_network, transconductor, ring, transfer):
    """Input-referred noise power (V^2) of each part over the band.

    input_network   (f, V/rtHz) of vg - vb referred to the rail
    transconductor  (f, V/rtHz) of ictl referred to vg
    ring            (f, A/rtHz) of one starved inverter's path current
    transfer        (f, rail gain, transconductance in S, mirror ratio)
    """
    f_ac, rail_gain, gm, ratio = transfer
    gain = band_average(f_ac, rail_gain)
    transconductance = band_average(f_ac, gm)
    mirror = band_average(f_ac, ratio)
    if not gain > 0 or not transconductance > 0 or not mirror > 0:
        raise RecordError("rail gain, transconductance and mirror ratio must be positive")
    parts = {
        "input_network": band_power(input_network[0], input_network[1] ** 2),
        "transconductor": band_power(transconductor[0], transconductor[1] ** 2) / gain ** 2,
        "ring": band_power(ring[0], ring[1] ** 2) / (mirror * transconductance * gain) ** 2,
    }
    return parts, {"rail_gain": gain, "gm_us": transconductance * 1e6, "mirror_ratio": mirror}


def column(columns, name, path):
    if name not in columns:
        raise RecordError(f"{path} lacks the vector {name}")
    return columns[name]


def read_parts(folder):
    """The .noise spectra and the .ac transfer that the deck wrote."""
    spectra = {}
    for part in ("input", "gm"):
        path = folder / f"noise_{part}.txt"
        f, columns = read_wrdata(path)
        spectra[part] = (f, column(columns, "inoise_spectrum", path))
    path = folder / "noise_ring.txt"
    f, columns = read_wrdata(path)
    ring = stage_current_noise(f, column(columns, "inoise_spectrum", path))
    path = folder / "noise_ac.txt"
    f, columns = read_wrdata(path)
    transfer = (f, column(columns, "rail_gain", path), column(columns, "gm", path),
                column(columns, "mirror_ratio", path))
    return spectra["input"], spectra["gm"], ring, transfer


# ------------------------------------------------------------------------------
# Estimate by the model
# ------------------------------------------------------------------------------

# The model is linear here, and both its input noise and its ring noise pass
# through k1, so the estimate does not depend on the centre and k1 chosen.
MODEL_CENTRE_HZ = 87.5e6
MODEL_K1_HZ_PER_V = 1e9
MODEL_CLOCKS = 16384
MODEL_SEED = 20261222


def white_densities(input_network, transconductor, ring, transfer):
    """White densities at the gate with the band power of each part: the
    input network and the transconductor as voltage noise, and the ring's
    path current referred through the mirror and the transconductance."""
    parts, factors = estimate(input_network, transconductor, ring, transfer)
    gain = factors["rail_gain"]
    width = BAND_HZ[1] - BAND_HZ[0]
    gate = (parts["input_network"] + parts["transconductor"]) * gain ** 2 / width
    ring_gate = parts["ring"] * gain ** 2 / width
    return gate, ring_gate, gain


def in_band_rms(phase_steps, k1, rail_gain):
    """Rail-referred rms over the band of the first difference of an
    unquantised phase record in steps."""
    difference = np.diff(np.asarray(phase_steps, dtype=float))
    difference = difference - difference.mean()
    length = len(difference)
    spectrum = np.fft.rfft(difference)
    bins = np.arange(len(spectrum))
    frequency = bins / (length * model.T_CLK)
    inside = (frequency >= BAND_HZ[0]) & (frequency <= BAND_HZ[1])
    if np.count_nonzero(inside) < 10:
        raise RecordError("the record is too short for the band")
    gain = model.STEPS * model.T_CLK * k1 * model.sinc(np.pi * frequency * model.T_CLK) * rail_gain
    power = 2 * np.abs(spectrum[inside]) ** 2 / length ** 2 / gain[inside] ** 2
    return float(np.sqrt(power.sum()))


def model_estimate(folder, gate_v2, ring_gate_v2, rail_gain, clocks=MODEL_CLOCKS):
    """Rail-referred noise of the model with its quantiser removed."""
    parameters = {"f0_hz": MODEL_CENTRE_HZ, "k1_hz_per_v": MODEL_K1_HZ_PER_V, "tones": 0,
                  "noise": 1, "seed": MODEL_SEED, "input_noise_v2_per_hz": gate_v2,
                  "fm_noise_hz2_per_hz": MODEL_K1_HZ_PER_V ** 2 * ring_gate_v2}
    image = model.compile_model(folder)
    record, _ = model.run(image, parameters, clocks + 1, folder)
    return in_band_rms(record["phase_steps"], MODEL_K1_HZ_PER_V, rail_gain)


def print_parts(parts, factors, total):
    """The transfer's factors, each part's rms and the parts' sum under the
    name total."""
    for name, value in factors.items():
        print(f"{name} = {value:.6g}")
    for name, power in parts.items():
        print(f"{name}_uv = {np.sqrt(power) * 1e6:.4f}")
    print(f"{total} = {np.sqrt(sum(parts.values())) * 1e6:.4f}")


def main(environ=os.environ):
    try:
        folder = run_folder(environ)
        check_run(folder, solved=r"^ring_node_v\s*=")
        operating_point((folder / "run.log").read_text(errors="replace"))
        input_network, transconductor, ring, transfer = read_parts(folder)
        parts, factors = estimate(input_network, transconductor, ring, transfer)
        gate, ring_gate, rail_gain = white_densities(input_network, transconductor, ring, transfer)
        modelled = model_estimate(folder / "model", gate, ring_gate, rail_gain)
    except (RecordError, model.ModelError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print_parts(parts, factors, "input_noise_integrated_uv")
    print(f"input_noise_uv = {modelled * 1e6:.4f}")
    print("noise: an estimate from .noise at the operating point, run through the model with its "
          "quantiser removed, not a periodic noise analysis", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
