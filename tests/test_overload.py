# ==============================================================================
# test_overload.py : end-of-run oscillation check on known waveforms
# ==============================================================================

import numpy as np
import pytest

from liaripple import overload

VDD = 1.14
T = np.arange(18e-6, 20e-6, 0.5e-9)


def square(frequency, swing=1.0, stop=None):
    wave = 0.5 + 0.5 * swing * np.tanh(20 * np.sin(2 * np.pi * frequency * T))
    if stop is not None:
        wave = np.where(T < stop, wave, 1.0)
    return wave * VDD


def columns(**changed):
    record = {name: square(27e6) for name in overload.PHASES}
    record["vdda"] = np.full_like(T, VDD)
    record.update(changed)
    return record


def test_running_ring_gives_its_frequency():
    figures = overload.overload(T, columns(p8=square(20e6)))
    assert figures["p0"][1] == pytest.approx(27e6, rel=0.01)
    assert figures["p8"][1] == pytest.approx(20e6, rel=0.01)
    assert figures["p4"][0] == pytest.approx(2 * 27, abs=2)


def test_ring_that_stops_before_the_end_fails():
    with pytest.raises(overload.OverloadError, match="p12"):
        overload.overload(T, columns(p12=square(27e6, stop=19.8e-6)))


def test_small_swing_fails():
    with pytest.raises(overload.OverloadError, match="p4"):
        overload.overload(T, columns(p4=square(27e6, swing=0.7)))


def test_latched_ring_fails():
    with pytest.raises(overload.OverloadError):
        overload.overload(T, columns(p0=np.zeros_like(T)))


def test_missing_column_fails():
    record = columns()
    del record["p8"]
    with pytest.raises(overload.OverloadError, match="no column p8"):
        overload.overload(T, record)


def test_short_record_fails():
    short = T < 18.5e-6
    record = {name: values[short] for name, values in columns().items()}
    with pytest.raises(overload.OverloadError, match="shorter"):
        overload.overload(T[short], record)


def test_missing_record_fails(tmp_path):
    assert overload.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
