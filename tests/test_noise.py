# ==============================================================================
# test_noise.py : noise integration and estimate on known spectra
# ==============================================================================

import numpy as np
import pytest

from liaripple import noise
from liaripple.records import RecordError

F = np.logspace(4, 8, 161)


def test_white_density_integrates_to_its_bandwidth():
    power = noise.band_power(F, np.full_like(F, 1e-16))
    assert power == pytest.approx(1e-16 * 4.9e6, rel=1e-9)


def test_pink_density_integrates_to_its_logarithm():
    power = noise.band_power(F, 1e-12 / F)
    assert power == pytest.approx(1e-12 * np.log(50), rel=2e-3)


def test_band_edges_outside_the_spectrum_fail():
    with pytest.raises(RecordError):
        noise.band_power(np.logspace(5.5, 8, 50), np.ones(50))
    with pytest.raises(RecordError):
        noise.band_power(np.logspace(4, 6, 50), np.ones(50))


def test_negative_or_nan_density_fails():
    density = np.full_like(F, 1e-16)
    density[40] = -1e-16
    with pytest.raises(RecordError):
        noise.band_power(F, density)
    density[40] = np.nan
    with pytest.raises(RecordError):
        noise.band_power(F, density)


def spectra(gm=100e-6, ratio=2.0, gain=0.5):
    one = np.ones_like(F)
    input_network = (F, 10e-9 * one)
    transconductor = (F, 20e-9 * one)
    ring = (F, 1e-12 * one)
    transfer = (F, gain * one, gm * one, ratio * one)
    return input_network, transconductor, ring, transfer


def test_known_estimate():
    parts, factors = noise.estimate(*spectra())
    bandwidth = 4.9e6
    assert parts["input_network"] == pytest.approx(1e-16 * bandwidth, rel=1e-9)
    assert parts["transconductor"] == pytest.approx(4e-16 * bandwidth / 0.25, rel=1e-9)
    # 1 pA/rtHz through a mirror ratio of 2 is 0.5 pA/rtHz at ictl, 5 nV/rtHz
    # at the gate through 100 uS, and 10 nV/rtHz at the rail through 0.5.
    assert parts["ring"] == pytest.approx(1e-16 * bandwidth, rel=1e-9)
    assert factors["gm_us"] == pytest.approx(100)


def test_transconductance_divides_the_ring_and_not_the_network():
    low, _ = noise.estimate(*spectra(gm=100e-6))
    high, _ = noise.estimate(*spectra(gm=200e-6))
    assert high["ring"] == pytest.approx(low["ring"] / 4, rel=1e-9)
    assert high["input_network"] == pytest.approx(low["input_network"], rel=1e-9)


def test_zero_transconductance_fails():
    with pytest.raises(RecordError):
        noise.estimate(*spectra(gm=0.0))


def test_missing_files_fail(tmp_path):
    assert noise.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert noise.main({}) == 1


# ------------------------------------------------------------------------------
# Ring stage record
# ------------------------------------------------------------------------------

STAGE_F = np.logspace(np.log10(5e4), 7, 5)


def write_raw(path, vectors):
    """An ngspice ASCII raw file of the given (name, values) pairs."""
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors)}", f"No. Points: {len(STAGE_F)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(vectors)]
    lines.append("Values:")
    for point in range(len(STAGE_F)):
        for index, (_, values) in enumerate(vectors):
            prefix = f" {point}" if index == 0 else ""
            lines.append(f"{prefix}\t{values[point]:.12e}")
    path.write_text("\n".join(lines) + "\n")


def stage_vectors(stage_v=3e-9, other_v=4e-9, impedance=1e4, devices=12):
    """Stage devices of stage_v each and one bias device of other_v, with
    components and a name holding a space, at a node of the given impedance."""
    one = np.ones_like(STAGE_F)
    vectors = [("frequency", STAGE_F)]
    total = devices * stage_v ** 2 + other_v ** 2
    vectors.append(("inoise_spectrum", np.sqrt(total) / impedance * one))
    vectors.append(("onoise_spectrum", np.sqrt(total) * one))
    for index in range(devices):
        name = f"onoise_n.xestage.x{index}.nsg13_lv_nmos"
        vectors += [(name, stage_v * one), (name + "_flicker", 0.6 * stage_v * one),
                    (name + "_flicker", 0.8 * stage_v * one), (name + " thermal noise", 0.1 * one)]
    vectors.append(("onoise_n.xebias.xnr.nsg13_lv_nmos", other_v * one))
    return vectors


def test_stage_noise_of_one_path(tmp_path):
    write_raw(tmp_path / "ring.raw", stage_vectors())
    f, density = noise.stage_current_noise(*noise.read_raw(tmp_path / "ring.raw"))
    # twelve devices of 3 nV/rtHz through 10 kOhm, halved in power for one path
    assert density == pytest.approx(np.sqrt(12 * 9e-18 / 2) / 1e4, rel=1e-9)
    assert f == pytest.approx(STAGE_F)


def test_bias_devices_are_left_out(tmp_path):
    write_raw(tmp_path / "low.raw", stage_vectors(other_v=1e-9))
    write_raw(tmp_path / "high.raw", stage_vectors(other_v=9e-9))
    low = noise.stage_current_noise(*noise.read_raw(tmp_path / "low.raw"))[1]
    high = noise.stage_current_noise(*noise.read_raw(tmp_path / "high.raw"))[1]
    assert high == pytest.approx(low, rel=1e-9)


def test_densities_that_do_not_add_up_fail(tmp_path):
    vectors = stage_vectors()
    vectors[2] = ("onoise_spectrum", 2 * vectors[2][1])
    write_raw(tmp_path / "ring.raw", vectors)
    with pytest.raises(RecordError, match="add up"):
        noise.stage_current_noise(*noise.read_raw(tmp_path / "ring.raw"))


def test_missing_stage_devices_fail(tmp_path):
    write_raw(tmp_path / "ring.raw", stage_vectors(devices=3))
    with pytest.raises(RecordError, match="devices of xestage"):
        noise.stage_current_noise(*noise.read_raw(tmp_path / "ring.raw"))


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "ring.raw", stage_vectors())
    lines = (tmp_path / "ring.raw").read_text().splitlines()
    (tmp_path / "ring.raw").write_text("\n".join(lines[:-7]) + "\n")
    with pytest.raises(RecordError, match="values"):
        noise.read_raw(tmp_path / "ring.raw")


def test_operating_point_at_the_switching_point():
    assert noise.operating_point("ring_node_v = 0.61\nsupply_v = 1.2\n") == (0.61, 1.2)


@pytest.mark.parametrize("text", ["ring_node_v = 0.05\nsupply_v = 1.2\n",
                                  "ring_node_v = 1.15\nsupply_v = 1.2\n",
                                  "supply_v = 1.2\n",
                                  "ring_node_v = nan?\nsupply_v = 1.2\n"])
def test_operating_point_away_from_the_switching_point_fails(text):
    with pytest.raises(RecordError):
        noise.operating_point(text)


def test_failed_operating_point_fails(tmp_path):
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nring_node_v = 0.6\nsupply_v = 1.2\n")
    assert noise.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    (tmp_path / "run.log").write_text("Note: Simulation executed from .control section\n")
    assert noise.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
