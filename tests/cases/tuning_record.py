# ==============================================================================
# tuning_record.py : closed-form records of the model's tuning deck
# ==============================================================================

import numpy as np

STEP_S    = 20e-12
STOP_S    = 532e-9
TONE_HZ   = 3 * 200e6 / 256
TONE_V    = 0.030
VRAIL     = 1.20
VDD       = 1.20
RAIL_GAIN = 0.98
CURVE     = (97e6, -0.92e9, -1.5e8, 2.9e9)
LAG       = 3.0
LAG3      = 60.0


def record(path, deviations=np.zeros(16), curve=CURVE, lag=LAG, lag3=LAG3):
    """A record with the deck's columns, whose gate follows the rail tone and
    whose ring runs at the cubic curve of the gate plus lag d(v^2)/dt and
    lag3 d(v^3)/dt.
    Sampler k's pair b(k), b(k+8) crosses deviations[k] steps late."""
    t = np.arange(0, STOP_S, STEP_S)
    rail = VRAIL + TONE_V * np.sin(2 * np.pi * TONE_HZ * t)
    v = RAIL_GAIN * (rail - VRAIL)
    frequency = curve[0] + curve[1] * v + curve[2] * v ** 2 + curve[3] * v ** 3
    cycles = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2) * STEP_S))
    cycles += lag * (v ** 2 - v[0] ** 2) + lag3 * (v ** 3 - v[0] ** 3)
    columns = {"p0": VDD / 2 * (1 + np.sin(2 * np.pi * cycles))}
    for k in range(16):
        columns[f"b{k}"] = VDD / 2 * (1 - np.sin(2 * np.pi * (cycles - (k + deviations[k]) / 16)))
    columns["vdda"] = np.full_like(t, VDD)
    columns["vg"] = v + 0.6
    columns["vb"] = np.full_like(t, 0.6)
    columns["rail_src"] = rail
    names = ["time"] + [f"v({name})" for name in columns]
    data = np.column_stack([t] + list(columns.values()))
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.12e")
