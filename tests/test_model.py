# ==============================================================================
# test_model.py : real-number model, closed form, replay and block figures
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

from liaripple import model, model_bench, sndr
from liaripple.records import RecordError

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import ideal_quantiser as ideal  # noqa: E402
import tuning_record  # noqa: E402

N = 256
TONE_HZ = 3 * model.CLOCK_HZ / N
DEVIATIONS = np.array([0.02, -0.01, 0.03, 0.0, 0.01, -0.02, 0.015, 0.0,
                       -0.01, 0.005, 0.02, -0.03, 0.01, 0.0, 0.012, -0.004])
CURVED = {"f0_hz": 112 * model.CLOCK_HZ / N, "k1_hz_per_v": -1.0e9, "k2_hz_per_v2": 1.5e8, "lag_hz_s_per_v2": 4.0, "lag_hz_s_per_v3": 60.0,
          "k3_hz_per_v3": -2e9, "start_steps": 0.37, "tones": 1, "tone_v_1": 0.025,
          "tone_hz_1": TONE_HZ, "tone_rad_1": 0.4}


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def spectrum_of(image, parameters, folder, clocks=N + 1):
    record, _ = model.run(image, parameters, clocks, folder)
    return model.difference_spectrum(record["phase_steps"])


# ------------------------------------------------------------------------------
# Model against the closed form
# ------------------------------------------------------------------------------

def test_tuning_harmonics_match_closed_form(image, tmp_path):
    measured = spectrum_of(image, CURVED, tmp_path)
    expected = model.tuning_spectrum(CURVED, N, model.sample_times(1)[0])
    assert model.largest_relative_error(measured, expected, 3) < 1e-6

    # a factor of 2 in k2 is seen
    doubled = model.tuning_spectrum(dict(CURVED, k2_hz_per_v2=2 * CURVED["k2_hz_per_v2"]), N,
                                    model.sample_times(1)[0])
    assert model.largest_relative_error(measured, doubled, 3) > 0.4


def test_bessel_spurs_match_closed_form(image, tmp_path):
    linear = dict(CURVED, k2_hz_per_v2=0.0, k3_hz_per_v3=0.0, lag_hz_s_per_v2=0.0, lag_hz_s_per_v3=0.0)
    linear.update({f"mismatch_steps_{k}": DEVIATIONS[k] for k in range(16)})
    measured = spectrum_of(image, linear, tmp_path)
    expected = model.bessel_spectrum(linear, DEVIATIONS, N, model.sample_times(1)[0])
    assert model.largest_relative_error(measured, expected, 3) < 1e-6

    # the deviations' sign is seen
    swapped = model.bessel_spectrum(linear, -DEVIATIONS, N, model.sample_times(1)[0])
    assert model.largest_relative_error(measured, swapped, 3) > 0.5


def test_curvature_doubled_raises_hd2_by_6_db(image, tmp_path):
    def hd2(parameters):
        spectrum = np.abs(spectrum_of(image, parameters, tmp_path))
        return 20 * np.log10(spectrum[6] / spectrum[3])
    static = dict(CURVED, lag_hz_s_per_v2=0.0, lag_hz_s_per_v3=0.0)
    rise = hd2(dict(static, k2_hz_per_v2=2 * CURVED["k2_hz_per_v2"])) - hd2(static)
    assert rise == pytest.approx(20 * np.log10(2), abs=0.01)


def test_word_follows_the_phase(image, tmp_path):
    record, _ = model.run(image, dict(CURVED, tones=0), 40, tmp_path)
    for count, word in zip(record["count"], record["word"]):
        position = count % 16
        run = sum(1 << ((position - i) % 16) for i in range(8))
        assert word == run


def test_bad_parameter_file_fails(image, tmp_path):
    with pytest.raises(model.ModelError):
        model.run(image, dict(CURVED, no_such_name=1.0), 10, tmp_path)
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "bad.params", {"f0_hz": float("nan")})
    with pytest.raises(model.ModelError):
        model.read_model_record(tmp_path / "missing.txt", 10)
    (tmp_path / "short.txt").write_text("# header\n2500 2 2.3 0 f807\n")
    with pytest.raises(model.ModelError):
        model.read_model_record(tmp_path / "short.txt", 2)
    (tmp_path / "garbled.txt").write_text("2500 2 2.3x 0 f807\n")
    with pytest.raises(model.ModelError):
        model.read_model_record(tmp_path / "garbled.txt", 1)


# ------------------------------------------------------------------------------
# Replay of ideal quantiser records
# ------------------------------------------------------------------------------

def write_ideal(path, start):
    rows = ideal.record_rows(start=start)
    path.write_text("\n".join([ideal.HEADER] + ideal.format_rows(rows)) + "\n")


@pytest.mark.parametrize("start", [1234.37, 17.02, 503.91, 88.5])
def test_replay_reproduces_every_sample(image, tmp_path, start):
    path = tmp_path / "phase.txt"
    write_ideal(path, start)
    absolute, times, spectrum, last_edge = model.record_window(path)
    amplitude = ideal.AMPLITUDE_V
    sign = np.sign(ideal.KVCO_HZ_V)
    zero = np.zeros(16)
    margin, state, theta, _ = model.replay_state(absolute, times, TONE_HZ, amplitude, sign, 0.0, 0.0, zero)
    assert margin > 0
    parameters = model.replay_parameters(state, theta, times, amplitude, TONE_HZ, sign, 0.0, 0.0, {})
    start_stamp = int(round(times[0] * 1e12)) + model.RECORD_LAG_PS
    replay_db, replayed = model_bench.model_sndr(image, parameters, tmp_path / "replay", start_stamp,
                                                 last_edge + 8)
    assert np.array_equal(np.diff(replayed), np.diff(absolute))
    assert replay_db == pytest.approx(model.sndr_db(spectrum), abs=1e-9)


def test_replay_of_the_model_itself_gives_0_db(image, tmp_path):
    # a record of the curved, mismatched model, replayed with its own blocks
    truth = dict(CURVED, start_steps=3.71)
    truth.update({f"mismatch_steps_{k}": DEVIATIONS[k] for k in range(16)})
    _, path = model.run(image, truth, 320, tmp_path / "truth")
    result = model_bench.agreement(image, tmp_path / "replay", path, truth, DEVIATIONS, truth["tone_v_1"])
    assert result["replay_margin_steps"] > 0
    assert result["replay_mismatched_samples"] == 0
    assert result["replay_sndr_db"] == pytest.approx(result["transistor_sndr_db"], abs=1e-9)


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def test_own_gain_known_answer():
    parameters = {"k1_hz_per_v": -1.25e9, "k3_hz_per_v3": 0.0}
    expected = ideal.expected_gain()
    assert model_bench.own_gain(parameters, 0.030, 0.030) == pytest.approx(expected, rel=1e-9)
    # through an input network of gain 0.5 the gain halves
    assert model_bench.own_gain(parameters, 0.015, 0.030) == pytest.approx(expected / 2, rel=1e-9)


def square_phases(deviations, frequency=80e6, clocks=12):
    """Buffered phases b(k) as steep triangle-free ramps, with sampler k's
    crossing late by deviations[k] steps."""
    period = 1 / frequency
    t = np.arange(0, clocks * period, period / 2000)
    columns = {}
    for k in range(16):
        # b(k) is the inverted ring phase k, so b(k+8) - b(k) rises where
        # phase k rises
        shift = (k + deviations[k]) / 16 * period
        columns[f"b{k}"] = -np.sin(2 * np.pi * (t - shift) / period)
    columns["vdda"] = np.ones_like(t)
    return t, columns


def test_stage_deviations_known_answer():
    # sampler k compares b(k) with b(k+8), so it decides midway between them
    pair = (DEVIATIONS + np.roll(DEVIATIONS, -8)) / 2
    wanted = pair - pair[0]
    t, columns = square_phases(DEVIATIONS)
    found, frequency = model_bench.stage_deviations(t, columns, (t[0], t[-1]))
    assert found == pytest.approx(wanted, abs=2e-3)
    assert frequency == pytest.approx(80e6, rel=1e-3)


def test_stage_deviations_out_of_order_fail():
    t, columns = square_phases(np.zeros(16))
    columns["b3"], columns["b5"] = columns["b5"], columns["b3"]
    with pytest.raises(RecordError):
        model_bench.stage_deviations(t, columns, (t[0], t[-1]))
    del columns["b7"]
    with pytest.raises(RecordError):
        model_bench.stage_deviations(t, columns, (t[0], t[-1]))


def test_mismatch_header():
    header = ("* tt\n.lib /k/cornerMOSlv.lib mos_tt\n.lib /k/cornerMOShv.lib mos_tt\n"
              ".lib /k/cornerRES.lib res_typ\n.option seed=1 \n")
    text = model_bench.mismatch_header(header, 7)
    assert "mos_tt_mismatch" in text and text.count("_mismatch") == 2
    assert ".option seed=7" in text
    with pytest.raises(RecordError):
        model_bench.mismatch_header(".lib /k/cornerRES.lib res_typ\n", 7)


def test_block_gain_known_answer(tmp_path):
    # The tuning curve and the model's own gain from a record of a known
    # curve, held to the closed form. A slip in the fit that halves the gain
    # moves sndr.sndr_error_db by 6 dB.
    path = tmp_path / "model_tuning.txt"
    tuning_record.record(path)
    blocks, deviations = model_bench.tuning_parameters(path)
    f0, k1, k2, k3 = tuning_record.CURVE
    assert blocks["f0_hz"] == pytest.approx(f0, rel=1e-4)
    assert blocks["k1_hz_per_v"] == pytest.approx(k1, rel=1e-3)
    assert blocks["k2_hz_per_v2"] == pytest.approx(k2, rel=0.03)
    assert blocks["k3_hz_per_v3"] == pytest.approx(k3, rel=0.1)
    assert blocks["lag_hz_s_per_v2"] == pytest.approx(tuning_record.LAG, rel=0.03)
    assert blocks["lag_hz_s_per_v3"] == pytest.approx(tuning_record.LAG3, rel=0.1)
    assert blocks["tone_gain"] == pytest.approx(tuning_record.RAIL_GAIN, rel=1e-3)
    assert np.max(np.abs(deviations)) < 0.01
    amplitude = tuning_record.TONE_V * tuning_record.RAIL_GAIN
    expected = model.STEPS * model.T_CLK * abs(k1 + 0.75 * k3 * amplitude ** 2) * amplitude \
        * model.sinc(np.pi * TONE_HZ * model.T_CLK) / 30.0
    found = model_bench.own_gain(blocks, amplitude, 0.030)
    assert abs(20 * np.log10(found / expected)) < 0.02


def test_block_deviations_known_answer(tmp_path):
    path = tmp_path / "model_tuning.txt"
    tuning_record.record(path, deviations=DEVIATIONS)
    _, deviations = model_bench.tuning_parameters(path)
    pair = (DEVIATIONS + np.roll(DEVIATIONS, -8)) / 2
    assert deviations == pytest.approx(pair - pair[0], abs=2e-3)
