# ==============================================================================
# test_ring_startup.py : start-up of the ring alone on known waveforms
# ==============================================================================

import numpy as np
import pytest

from liaripple import ring_startup
from liaripple.records import RecordError

VDD = 1.2
RAMP = 20e-9
PERIOD = 12.5e-9
T = np.arange(0, 180e-9, 10e-12)


def phase(t, start, offset=0.0, swing=1.0, stop=None):
    """Low until start, then a sharp 80 MHz square wave whose first edge is a
    rise at start + offset; mid-rail again after stop."""
    wave = 0.5 + 0.5 * swing * np.tanh(40 * np.sin(2 * np.pi * (t - start - offset) / PERIOD))
    wave = np.where(t < start + offset, 0.0, wave)
    if stop is not None:
        wave = np.where(t > stop, 0.5, wave)
    return wave * VDD


def record(starts, ramp=RAMP, **options):
    columns = {"vdda": np.clip(T / ramp, 0, 1) * VDD}
    for k in range(16):
        columns[f"p{k}"] = phase(T, starts[k], **options)
    return columns


def test_known_answer():
    # Every phase starts at 60 ns and completes its first full swing (low to
    # above 90%) a fraction of a nanosecond later; the ramp ends at 20 ns.
    value, _ = ring_startup.startup(T, record([60e-9] * 16))
    assert value == pytest.approx(40e-9, abs=0.3e-9)


@pytest.mark.parametrize("late", [0, 15])
def test_latest_phase_sets_the_figure(late):
    starts = [50e-9] * 16
    starts[late] = 80e-9
    value, latest = ring_startup.startup(T, record(starts))
    assert latest == f"p{late}"
    assert value == pytest.approx(60e-9, abs=0.3e-9)


def test_ramp_end_comes_from_the_supply():
    early = ring_startup.startup(T, record([60e-9] * 16, ramp=5e-9))[0]
    late = ring_startup.startup(T, record([60e-9] * 16, ramp=20e-9))[0]
    assert early - late == pytest.approx(15e-9, abs=0.1e-9)


def test_ring_that_never_starts_fails():
    columns = record([60e-9] * 16)
    columns["p3"] = np.full_like(T, VDD)
    with pytest.raises(RecordError, match="p3"):
        ring_startup.startup(T, columns)


def test_small_swing_is_not_full_swing():
    with pytest.raises(RecordError):
        ring_startup.startup(T, record([60e-9] * 16, swing=0.7))


def test_ring_that_stalls_fails():
    with pytest.raises(RecordError):
        ring_startup.startup(T, record([60e-9] * 16, stop=120e-9))


def test_missing_phase_fails():
    columns = record([60e-9] * 16)
    del columns["p9"]
    with pytest.raises(RecordError, match="p9"):
        ring_startup.startup(T, columns)


def test_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    assert ring_startup.main({"SIGNOFF_DIR": str(tmp_path)}) == 1


def test_garbled_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    (tmp_path / "ring_startup.txt").write_text("time vdda p0\n0 0 0\n1e-9 0.5 x\n2e-9 1 0\n")
    assert ring_startup.main({"SIGNOFF_DIR": str(tmp_path)}) == 1


def test_written_record_gives_the_figure(tmp_path, capsys):
    columns = record([60e-9] * 16)
    names = ["vdda"] + [f"p{k}" for k in range(16)]
    data = np.column_stack([T] + [columns[name] for name in names])
    lines = [" ".join(["time"] + names)] + [" ".join(f"{v:.6e}" for v in row) for row in data]
    (tmp_path / "ring_startup.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    assert ring_startup.main({"SIGNOFF_DIR": str(tmp_path)}) == 0
    figure = float(capsys.readouterr().out.split("=")[1])
    assert figure == pytest.approx(40.0, abs=0.3)
