# ==============================================================================
# test_tuning.py : tuning measurement on synthetic staircase records
# ==============================================================================

import numpy as np
import pytest

from liaripple import tuning
from liaripple.records import RecordError

VDD = 1.2
VRAIL = 1.2
STEP = 20e-12
GATE_SHARE = 0.97

# a curve near the design: 87.5 MHz, -0.85 GHz/V, k2/k1 = 0.1 /V, k3/k1 = -5 /V^2
F0, K1, K2, K3 = 87.5e6, -0.85e9, -0.85e8, 4.25e9
CURRENTS = {"i(vmb)": -20e-6, "i(vmg)": -280e-6, "i(vmr)": -150e-6}

# the deck's staircase: rail offset in mV and dwell in ns
SCHEDULE = ((0, 100), (-20, 60), (20, 90), (-40, 60), (40, 110), (-80, 60), (80, 200), (-300, 50), (300, 260))


def curve(gate_volts, k1=K1):
    v = gate_volts
    return F0 + k1 * v + (K2 / K1) * k1 * v**2 + (K3 / K1) * k1 * v**3


def frequency_at(mv, k1):
    if mv == 300:
        return 25e6
    if mv == -300:
        return 260e6
    return curve(GATE_SHARE * mv * 1e-3, k1)


def write_run(folder, k1=K1, schedule=SCHEDULE, swing=1.0, override=None, log=True):
    override = override or {}
    ends = np.cumsum([dwell for _, dwell in schedule]) * 1e-9
    t = np.arange(0, ends[-1], STEP)
    index = np.minimum(np.searchsorted(ends, t + STEP / 2), len(schedule) - 1)
    rail = np.array([VRAIL + mv * 1e-3 for mv, _ in schedule])[index]
    frequency = np.array([override.get(mv, frequency_at(mv, k1)) for mv, _ in schedule])[index]
    phase = 2 * np.pi * np.cumsum(frequency) * STEP
    p0 = VDD * (0.5 + 0.5 * swing * np.tanh(8 * np.sin(phase + 0.3)))
    vb = np.full_like(t, 0.3)
    vg = vb + GATE_SHARE * (rail - VRAIL)
    columns = [t, p0, np.full_like(t, VDD), vg, vb, rail] + [np.full_like(t, value) for value in CURRENTS.values()]
    header = " ".join(["time", "v(p0)", "v(vdda)", "v(vg)", "v(vb)", "v(rail_src)"] + list(CURRENTS))
    np.savetxt(folder / tuning.RECORD, np.column_stack(columns), header=header, comments="", fmt="%.12e")
    if log:
        (folder / "run.log").write_text("Initial Transient Solution\n--------------------------\n")


def run(folder, capsys):
    code = tuning.main({"SIGNOFF_DIR": str(folder)})
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines())
    return code, {name: float(value) for name, value in values.items()}


def advance(hertz):
    return 16 * hertz * 5e-9


def test_known_cubic(tmp_path, capsys):
    write_run(tmp_path)
    code, values = run(tmp_path, capsys)
    assert code == 0
    assert values["f0_mhz"] == pytest.approx(87.5, rel=1e-3)
    assert values["k1_ghz_per_v"] == pytest.approx(0.85, rel=1e-2)
    assert values["k2_over_k1"] == pytest.approx(0.1, abs=0.03)
    assert values["centre_steps"] == pytest.approx(7.0, rel=1e-3)
    assert values["gain_counts_per_mv"] == pytest.approx(0.068, rel=1e-2)
    assert values["gain_over_centre_per_mv"] == pytest.approx(0.068 / 7.0, rel=1e-2)
    assert values["overload_slow_steps"] == pytest.approx(advance(25e6), rel=1e-3)
    assert values["overload_fast_steps"] == pytest.approx(advance(260e6), rel=1e-3)
    assert values["ring_ua"] == pytest.approx(-150.0, rel=1e-6)
    assert values["transconductor_ua"] == pytest.approx(-280.0, rel=1e-6)


# A rising curve is slow at the negative levels, so those levels get the
# longer dwells there.
MIRRORED = tuple((mv, dict((-m, d) for m, d in SCHEDULE[:-2])[mv] if abs(mv) < 300 else d)
                 for mv, d in SCHEDULE)


@pytest.mark.parametrize("k1, schedule", [(K1, SCHEDULE), (-K1, MIRRORED)])
def test_range_in_both_orders(tmp_path, capsys, k1, schedule):
    write_run(tmp_path, k1=k1, schedule=schedule)
    code, values = run(tmp_path, capsys)
    assert code == 0
    low, high = sorted(advance(frequency_at(mv, k1)) for mv in (-80, 80))
    assert values["steps_min"] == pytest.approx(low, rel=1e-3)
    assert values["steps_max"] == pytest.approx(high, rel=1e-3)
    assert values["steps_m80"] == pytest.approx(advance(frequency_at(-80, k1)), rel=1e-3)
    assert values["steps_p80"] == pytest.approx(advance(frequency_at(80, k1)), rel=1e-3)


def test_overload_is_not_in_range(tmp_path, capsys):
    write_run(tmp_path, override={300: 4e6 / 0.2, -300: 400e6})
    code, values = run(tmp_path, capsys)
    assert code == 0
    assert values["steps_max"] < 15
    assert values["overload_fast_steps"] == pytest.approx(32.0, rel=1e-3)


def test_fit_recovers_exact_cubic():
    volts = [mv * 1e-3 for mv in tuning.FIT_MV]
    coefficients = tuning.fit_cubic(volts, [curve(v) for v in volts])
    assert tuple(coefficients) == pytest.approx((F0, K1, K2, K3), rel=1e-9)


def test_missing_level_fails(tmp_path, capsys):
    write_run(tmp_path, schedule=[level for level in SCHEDULE if level[0] != 20])
    code, values = run(tmp_path, capsys)
    assert code != 0
    assert values == {}


def test_missing_overload_fails(tmp_path, capsys):
    write_run(tmp_path, schedule=SCHEDULE[:-1])
    code, _ = run(tmp_path, capsys)
    assert code != 0


def test_garbled_record_fails(tmp_path, capsys):
    write_run(tmp_path)
    path = tmp_path / tuning.RECORD
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, values = run(tmp_path, capsys)
    assert code != 0
    assert values == {}


def test_missing_column_fails(tmp_path, capsys):
    write_run(tmp_path)
    path = tmp_path / tuning.RECORD
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(vg)", "v(vx)")
    path.write_text("\n".join(lines) + "\n")
    code, _ = run(tmp_path, capsys)
    assert code != 0


def test_stopped_ring_fails(tmp_path, capsys):
    write_run(tmp_path, swing=0.2)
    code, _ = run(tmp_path, capsys)
    assert code != 0


def test_too_few_edges_fails(tmp_path, capsys):
    write_run(tmp_path, override={300: 5e6})
    code, _ = run(tmp_path, capsys)
    assert code != 0


def test_failed_operating_point_fails(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "run.log").write_text("Warning: gmin stepping failed\nInitial Transient Solution\n")
    code, _ = run(tmp_path, capsys)
    assert code != 0


def test_missing_log_fails(tmp_path, capsys):
    write_run(tmp_path, log=False)
    code, _ = run(tmp_path, capsys)
    assert code != 0


def test_levels_need_whole_millivolts():
    t = np.arange(0, 60e-9, STEP)
    rail = np.where(t < 30e-9, 1.2, 1.2 + 0.0203)
    with pytest.raises(RecordError):
        tuning.levels(t, rail)
