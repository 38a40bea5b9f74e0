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

def test_one_path_is_half_the_node_in_power():
    f, density = noise.stage_current_noise(F, np.full_like(F, 2e-12))
    assert density == pytest.approx(np.full_like(F, np.sqrt(2) * 1e-12), rel=1e-12)


def test_non_positive_stage_noise_fails():
    density = np.full_like(F, 2e-12)
    density[7] = 0
    with pytest.raises(RecordError):
        noise.stage_current_noise(F, density)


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


# ------------------------------------------------------------------------------
# Estimate by the model
# ------------------------------------------------------------------------------

def phase_with_tone(amplitude_rail, frequency, k1=1e9, rail_gain=0.5, clocks=16384):
    """Unquantised phase in steps for a rail tone seen through the gain."""
    from liaripple import model
    t = np.arange(clocks + 1) * model.T_CLK
    omega = 2 * np.pi * frequency
    return model.STEPS * (87.5e6 * t + k1 * rail_gain * amplitude_rail * np.sin(omega * t) / omega)


def test_in_band_rms_known_answer():
    from liaripple import model
    frequency = 100 / (16384 * model.T_CLK)
    rms = noise.in_band_rms(phase_with_tone(1e-3, frequency), 1e9, 0.5)
    assert rms == pytest.approx(1e-3 / np.sqrt(2), rel=1e-3)
    # a tone out of band counts for nothing
    outside = 800 / (16384 * model.T_CLK)
    assert noise.in_band_rms(phase_with_tone(1e-3, outside), 1e9, 0.5) < 1e-9
    # a gain off by 2 is seen
    assert noise.in_band_rms(phase_with_tone(1e-3, frequency), 1e9, 1.0) == pytest.approx(
        0.5e-3 / np.sqrt(2), rel=1e-3)


def test_in_band_rms_short_record_fails():
    with pytest.raises(RecordError):
        noise.in_band_rms(np.arange(20.0), 1e9, 0.5)


def test_model_estimate_matches_white_density(tmp_path):
    # white noise of 1e-15 V^2/Hz at the gate through a rail gain of 0.5 is
    # 1e-15 * 4.9 MHz / 0.25 at the rail, to the record's statistics
    found = noise.model_estimate(tmp_path, 1e-15, 0.0, 0.5)
    expected = np.sqrt(1e-15 * 4.9e6 / 0.25)
    assert found == pytest.approx(expected, rel=0.08)
    found = noise.model_estimate(tmp_path, 0.0, 1e-15, 0.5)
    assert found == pytest.approx(expected, rel=0.08)
