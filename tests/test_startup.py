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
LOG = "Initial Transient Solution\n--------------------------\n"
STARTED = [30e-9] * 16


def write_record(folder, columns, log=LOG):
    names = ["time"] + list(columns)
    data = np.column_stack([T] + [columns[name] for name in names[1:]])
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in data[::4]]
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(log)


def four(**changed):
    """All four scenarios starting at 30 ns, with the given ones replaced."""
    scenarios = {name: scenario(T, STARTED) for name in startup.SCENARIOS}
    scenarios.update(changed)
    return columns_of(**scenarios)


def test_known_start():
    value, worst = startup.startup(T, four())
    # Last phase (k = 15) completes its first full-swing edge within one
    # period of 30 ns, and the ramp ends at 20 ns.
    assert 10e-9 < value < 10e-9 + PERIOD + 1e-9


def test_latest_phase_sets_the_figure():
    starts = list(STARTED)
    starts[7] = 70e-9
    value, worst = startup.startup(T, four(s3=scenario(T, starts)))
    assert worst == "s3"
    assert 50e-9 < value < 50e-9 + PERIOD + 1e-9


@pytest.mark.parametrize("order", [("s1", "s4"), ("s4", "s1")])
def test_worst_scenario_in_both_orders(order):
    slow, fast = [60e-9] * 16, [30e-9] * 16
    columns = four(**{order[0]: scenario(T, slow), order[1]: scenario(T, fast)})
    value, worst = startup.startup(T, columns)
    assert worst == order[0]
    assert value > 40e-9


def test_ramp_end_is_measured_from_the_supplies():
    early = startup.startup(T, four(s2=scenario(T, [60e-9] * 16, ramp=5e-9)))[0]
    late = startup.startup(T, four(s2=scenario(T, [60e-9] * 16, ramp=20e-9)))[0]
    assert early - late == pytest.approx(15e-9, abs=0.1e-9)


# ------------------------------------------------------------------------------
# A ring that never starts is an error, never a figure
# ------------------------------------------------------------------------------

def test_small_swing_is_not_full_swing():
    with pytest.raises(startup.StartupError, match="s2"):
        startup.startup(T, four(s2=scenario(T, STARTED, swing=0.7)))


def test_stalled_ring_is_not_started():
    signals = scenario(T, STARTED)
    signals["p3"] = np.where(T > 120e-9, VDD, signals["p3"])
    with pytest.raises(startup.StartupError, match=r"s4 \(p3\)"):
        startup.startup(T, four(s4=signals))


def test_ring_that_never_starts_exits_non_zero(tmp_path, capsys):
    columns = four(s1=scenario(T, [250e-9] * 16))
    write_record(tmp_path, columns)
    assert startup.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "startup_ns" not in capsys.readouterr().out


def test_started_record_prints_the_figure(tmp_path, capsys):
    write_record(tmp_path, four())
    assert startup.main({"SIGNOFF_DIR": str(tmp_path)}) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert 10 < float(printed["startup_ns"]) < 10 + PERIOD * 1e9 + 1


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("absent", sorted(startup.SCENARIOS))
def test_missing_scenario_fails(absent):
    columns = {key: value for key, value in four().items() if not key.startswith(absent + "_")}
    with pytest.raises(startup.StartupError, match=f"lacks scenario {absent}"):
        startup.startup(T, columns)


def test_missing_scenario_exits_non_zero(tmp_path):
    columns = {key: value for key, value in four().items() if not key.startswith("s4_")}
    write_record(tmp_path, columns)
    assert startup.main({"SIGNOFF_DIR": str(tmp_path)}) == 1


def test_missing_phase_fails():
    signals = scenario(T, STARTED)
    del signals["p5"]
    with pytest.raises(RecordError):
        startup.startup(T, four(s1=signals))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text("time v(s1_p0)\n0 0.1\n1e-12 abc\n2e-12 0.3\n")
    with pytest.raises(RecordError):
        read_wrdata(path)


def test_failed_operating_point_fails(tmp_path):
    write_record(tmp_path, four(), log="Warning: Dynamic gmin stepping failed\n" + LOG)
    assert startup.main({"SIGNOFF_DIR": str(tmp_path)}) == 1


def test_missing_record_fails(tmp_path):
    assert startup.main({"SIGNOFF_DIR": str(tmp_path)}) == 1


def test_repeated_vector_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("frequency gm gm\n1 2 0\n2 2 0\n3 2 0\n")
    with pytest.raises(RecordError):
        read_wrdata(path)
