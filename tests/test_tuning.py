# ==============================================================================
# test_tuning.py : tuning measurement on synthetic ring records
# ==============================================================================

import numpy as np
import pytest

from liaripple import tuning
from liaripple.records import RecordError

VDD = 1.2
STEP = 20e-12

# a curve near the design: 80 MHz, 1.25 GHz/V, k2/k1 = 0.1 /V, k3/k1 = -5 /V^2
F0, K1, K2, K3 = 80e6, -1.25e9, -1.25e8, 6.25e9
CURRENTS = {"i(vmb)": 10e-6, "i(vmg)": 95e-6, "i(vmr)": 80e-6}


def curve(millivolts, k1=K1):
    v = millivolts * 1e-3
    return F0 + k1 * v + (K2 / K1) * k1 * v**2 + (K3 / K1) * k1 * v**3


def write_record(path, frequency, swing=1.0, length=200e-9):
    t = np.arange(0, length, STEP)
    p0 = VDD * (0.5 + 0.5 * swing * np.tanh(8 * np.sin(2 * np.pi * frequency * t + 0.3)))
    columns = [t, p0, np.full_like(t, VDD)] + [np.full_like(t, value) for value in CURRENTS.values()]
    header = " ".join(["time", "v(p0)", "v(vdda)"] + list(CURRENTS))
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.9e")


def write_sweep(folder, k1=K1, overload=18e6, skip=None):
    for mv in tuning.FULL_SCALE_MV:
        if mv != skip:
            write_record(folder / tuning.record_name(mv), curve(mv, k1))
    write_record(folder / tuning.record_name(tuning.OVERLOAD_MV), overload, length=400e-9)


def run(folder, capsys):
    code = tuning.main({"SIGNOFF_DIR": str(folder)})
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines())
    return code, {name: float(value) for name, value in values.items()}


def test_known_cubic(tmp_path, capsys):
    write_sweep(tmp_path)
    code, values = run(tmp_path, capsys)
    assert code == 0
    assert values["f0_mhz"] == pytest.approx(80.0, rel=1e-4)
    assert values["k1_ghz_per_v"] == pytest.approx(1.25, rel=1e-3)
    assert values["k2_over_k1"] == pytest.approx(0.1, abs=0.01)
    assert values["k3_over_k1"] == pytest.approx(-5.0, abs=0.5)
    assert values["overload_steps"] == pytest.approx(16 * 18e6 * 5e-9, rel=1e-4)
    assert values["ring_ua"] == pytest.approx(80.0, rel=1e-6)
    assert values["transconductor_ua"] == pytest.approx(95.0, rel=1e-6)


@pytest.mark.parametrize("k1", [K1, -K1])
def test_steps_in_both_orders(tmp_path, capsys, k1):
    write_sweep(tmp_path, k1=k1)
    code, values = run(tmp_path, capsys)
    assert code == 0
    low, high = sorted(16 * curve(mv, k1) * 5e-9 for mv in (-40, 40))
    assert values["steps_min"] == pytest.approx(low, rel=1e-4)
    assert values["steps_max"] == pytest.approx(high, rel=1e-4)
    assert values["k1_ghz_per_v"] == pytest.approx(1.25, rel=1e-3)
    assert values["k2_over_k1"] == pytest.approx(0.1, abs=0.01)


def test_fit_recovers_exact_cubic():
    volts = [mv * 1e-3 for mv in tuning.FULL_SCALE_MV]
    f0, k1, k2, k3 = tuning.fit_cubic(volts, [curve(mv) for mv in tuning.FULL_SCALE_MV])
    assert (f0, k1, k2, k3) == pytest.approx((F0, K1, K2, K3), rel=1e-9)


def test_missing_point_fails(tmp_path, capsys):
    write_sweep(tmp_path, skip=20)
    code, values = run(tmp_path, capsys)
    assert code != 0
    assert values == {}


def test_missing_overload_fails(tmp_path, capsys):
    write_sweep(tmp_path)
    (tmp_path / tuning.record_name(tuning.OVERLOAD_MV)).unlink()
    code, _ = run(tmp_path, capsys)
    assert code != 0


def test_garbled_file_fails(tmp_path, capsys):
    write_sweep(tmp_path)
    path = tmp_path / tuning.record_name(0)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, values = run(tmp_path, capsys)
    assert code != 0
    assert values == {}


def test_stopped_ring_fails(tmp_path, capsys):
    write_sweep(tmp_path)
    write_record(tmp_path / tuning.record_name(-20), curve(-20), swing=0.2)
    code, _ = run(tmp_path, capsys)
    assert code != 0


def test_too_few_edges_fails(tmp_path, capsys):
    write_sweep(tmp_path, overload=5e6)
    code, _ = run(tmp_path, capsys)
    assert code != 0
