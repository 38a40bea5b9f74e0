# Second harmonic of the control path

## 1 What failed

The sndr bench converts one record per corner from one ring start state at a 20 ps step bound and reltol 1e-3, and at tt it met its row by 0.12 dB (43.12 dB, CI run of commit ad13fca). The start-state bench (`make start-states`, benches/start_states.toml, commit b35a16c, extracted core) converts from four start states at a 10 ps bound and reltol 1e-4. At tt it gave 44.54, 42.80, 45.48 and 43.36 dB, so the record from start 2 misses the specification's 43 dB. At ss, 1.14 V, 105 C with wcs passives it gave 42.79 to 44.36 dB against 38. Bin 6 (4.69 MHz, the tone's second harmonic) read -43.4 to -46.9 dBc at tt.

## 2 Cause

The model's tuning deck (one period of the test tone at the gate, with the ring running; benches/model/tuning.sp at a 10 ps bound and reltol 1e-4 on a scratch configuration) splits the second harmonic of the ring frequency into its static part k2, in phase with the tone's square, and its lag, in quadrature. The table gives them for the circuit of commit b35a16c (extracted core).

| Corner | k2/k1 (1/V) | static HD2 (dBc) | lag HD2 (dBc) | total (dBc) |
|---|---|---|---|---|
| tt | +0.192 | -51.0 | -48.8 | -46.8 |
| ss, 1.14 V, 105 C | +0.434 | -43.9 | -48.1 | -42.5 |
| fast | -0.048 | -63.0 | -48.9 | -48.7 |

The lag follows the current that the signal modulates. A small-signal run with a current injected at the summing node isum and at ictl, at offsets of plus and minus 5 uA (scratch deck, extracted core, held ring), gave the group delay to ictl at 2.34 MHz. Its slope against the current was 0.058 ns/uA from isum and 0.026 ns/uA from ictl at tt, so more than half of the current-dependent lag sits at isum. isum carries the drains of the main device and the subtraction mirror and the source of the common-gate device, and the common-gate device that holds it carried only the ring's 22 uA, in weak inversion, where its 1/gm follows the current.

The static part is a balance of the ring's compression against the expansion of the master's degeneration and of the summing node itself, and these follow the corners differently: the rppd degeneration's expansion falls as the temperature rises, while the ring's compression grows where its switching devices are weak, which is worst at ss and 105 C.

## 3 Fix

The bias tree now sends a bleed of 40 uA into isum and takes it out of ictl, so the common-gate device carries 65 uA and the summing node's lag falls and moves less with the signal. The sink is fed from the same PMOS units as the source through a 1:1 mirror. The master's degeneration is a triode NMOS (4.3 um by 0.26 um, gate at vdda, 240 Ohm at tt), whose resistance follows the strength of the ring's switches over process and temperature, as the compression does. The master is as wide as a slave (6.4 um), which takes back the gain that the stronger degeneration adds, and the centre is 22 units. The replica diode of the common-gate device runs at 3 uA, about half of the common-gate device's density, so isum sits 40 to 60 mV above the mirror's diode.

The model's tuning deck gave the figures in the table for this circuit (scratch configuration, extracted core; the sink was then fed through a 1:8 mirror, at the same current densities as the 1:1 mirror of the cell).

| Corner | f0 (MHz) | k1 (GHz/V) | k2/k1 (1/V) | static HD2 (dBc) | lag HD2 (dBc) | total (dBc) |
|---|---|---|---|---|---|---|
| tt | 94.8 | 0.871 | +0.059 | -61.3 | -56.5 | -55.3 |
| ss, 1.14 V, 105 C | 93.8 | 0.722 | +0.227 | -49.5 | -56.2 | -48.7 |
| slow | 84.3 | 0.705 | -0.046 | -63.3 | -57.9 | -56.8 |
| fast | 95.1 | 0.932 | -0.063 | -60.6 | -57.2 | -55.5 |

## 4 Attempts on the way

Each attempt ran the model's tuning deck on a scratch copy of the cells (extracted core). Figures are k2/k1 in 1/V and the total HD2 in dBc.

| Attempt | tt | ss, 1.14 V, 105 C | slow | fast |
|---|---|---|---|---|
| bleed of 40 uA alone, rppd degeneration of 150 Ohm | +0.414, -44.1 | +0.734, -39.2 | +0.165, -51.3 | +0.587, -41.3 |
| bleed of 40 uA and 300 Ohm of rppd | +0.035, -57.6 | +0.423, -43.9 | | |
| bleed of 40 uA and a triode NMOS of 3.4 um | +0.099, -54.4 | +0.288, -47.0 | -0.047, -57.1 | +0.106, -55.3 |
| the cell's bias tree with the replica at 5 uA (isum at the mirror's diode) and a triode of 4.3 um | +0.000, -56.6 | | | -0.343, -45.6 |

The bleed alone cut the lag's HD2 by 9 to 14 dB, but the summing node's logarithmic swing, working against the transconductor's output conductance, had been an expansive term (strongest at fast), and the bleed shrank it. A resistor from isum to the mirror's diode, meant to restore that term, moved the centre to 33 MHz, because the mirror copies the resistor's current back into isum. With isum held at the mirror's diode, the fast corner turned expansive. The sink's first feed, a diode at an eighth of its current, raised the noise estimate to 119.5, 120.4 and 122.4 uV at tt, slow and fast; the 1:1 mirror gives 92.6, 92.6 and 96.1 uV (`signoff sim signoff/liaripple.toml noise`).

The tuning bench's operating point, which starts with en low, failed at tt and at ff, 1.26 V, -40 C after gmin and source stepping with the new bias tree. The deck now gives Newton a start (nodesets on the bias nodes and on the ring's held state).
