# ==============================================================================
# test_startup.py : start-up measurement on known waveforms
# ==============================================================================

import numpy as np
import pytest

from liaripple import startup
from liaripple.records import RecordError, read_wrdata

VDD = 1.2
RAMP = 20e-9
PERIOD = 12.5e-9


def waveform(t, start, phase=0.0, swing=1.0):
    """Stuck at mid-rail until start, then a sharp 80 MHz square wave whose
    first edge after start is a rise."""
    wave = 0.5 + 0.5 * swing * np.tanh(40 * np.sin(2 * np.pi * (t - start) / PERIOD - phase))
    return np.where(t < start, 0.5, wave) * VDD


def scenario(t, starts, swing=1.0, ramp=RAMP):
    supply = np.clip(t / ramp, 0, 1) * VDD
    signals = {"vdda": supply, "rail": supply.copy()}
    for k in range(16):
        signals[f"p{k}"] = waveform(t, starts[k], 2 * np.pi * k / 16, swing)
    return signals


def columns_of(**scenarios):
    columns = {}
    for name, signals in scenarios.items():
        for key, value in signals.items():
            columns[f"{name}_{key}"] = value
    return columns


T = np.arange(0, 200e-9, 10e-12)


def test_known_start():
    starts = [30e-9] * 16
    value, worst, started, _ = startup.startup(T, columns_of(s1=scenario(T, starts)))
    assert started
    # Last phase (k = 15) completes its first full-swing edge within one
    # period of 30 ns, and the ramp ends at 20 ns.
    assert 10e-9 < value < 10e-9 + PERIOD + 1e-9


def test_latest_phase_sets_the_figure():
    starts = [30e-9] * 16
    starts[7] = 70e-9
    value, _, _, _ = startup.startup(T, columns_of(s1=scenario(T, starts)))
    assert 50e-9 < value < 50e-9 + PERIOD + 1e-9


@pytest.mark.parametrize("order", [("s1", "s2"), ("s2", "s1")])
def test_worst_scenario_in_both_orders(order):
    slow, fast = [60e-9] * 16, [30e-9] * 16
    columns = columns_of(**{order[0]: scenario(T, slow), order[1]: scenario(T, fast)})
    value, worst, _, _ = startup.startup(T, columns)
    assert worst == order[0]
    assert value > 40e-9


def test_ramp_end_is_measured_from_the_supplies():
    starts = [30e-9] * 16
    early = startup.startup(T, columns_of(s1=scenario(T, starts, ramp=5e-9)))[0]
    late = startup.startup(T, columns_of(s1=scenario(T, starts, ramp=20e-9)))[0]
    assert early - late == pytest.approx(15e-9, abs=0.1e-9)


def test_small_swing_is_not_full_swing():
    value, _, started, _ = startup.startup(T, columns_of(s1=scenario(T, [30e-9] * 16, swing=0.7)))
    assert not started
    assert value == pytest.approx(T[-1] - RAMP, abs=0.1e-9)


def test_stalled_ring_is_not_started():
    signals = scenario(T, [30e-9] * 16)
    signals["p3"] = np.where(T > 120e-9, VDD, signals["p3"])
    _, _, started, _ = startup.startup(T, columns_of(s1=signals))
    assert not started


def test_missing_phase_fails():
    signals = scenario(T, [30e-9] * 16)
    del signals["p5"]
    with pytest.raises(RecordError):
        startup.startup(T, columns_of(s1=signals))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text("time v(s1_p0)\n0 0.1\n1e-12 abc\n2e-12 0.3\n")
    with pytest.raises(RecordError):
        read_wrdata(path)


def test_missing_record_fails(tmp_path):
    assert startup.main({"SIGNOFF_DIR": str(tmp_path)}) == 1


def test_repeated_vector_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("frequency gm gm\n1 2 0\n2 2 0\n3 2 0\n")
    with pytest.raises(RecordError):
        read_wrdata(path)
