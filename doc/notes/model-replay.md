# Model replay of the transistor record

## 1 What failed

The model bench replays the transistor SNDR record from the centre of the states that reproduce every recorded sample (the architecture, section 3.7). On the tt record of the drawn core (43.12 dB, the SNDR deck run by the model bench's own assembly, stock ngspice) three attempts were made, each timed against the same record.

| Attempt | Tuning curve of the model | Largest violation of the replay | Samples missed | Replay SNDR | sndr_error_db |
|---|---|---|---|---|---|
| 1 | static cubic from rail steps of 0, -20, +20, -40 and +40 mV | 0.094 steps | 41 | 48.15 dB | 5.10 dB |
| 2 | cubic and lag term from one period of the test tone | 0.088 steps | 41 | 47.95 dB | 4.87 dB |
| 3 | as 2, with a slow drift of the advance in the replayed state | none (margin 0.0016 steps) | 0 | 43.12 dB | 0.04 dB |

The same replay was then run on the slow and fast records of an interrupted CI run of commit 9fd5ebb (the SNDR deck is deterministic, so the model bench's own run gives the same records), with the block decks run at those corners outside sign-off. Slow gave 0.05 dB with every sample reproduced. Fast missed 16 samples, with a largest violation of 0.0012 steps, and gave 2.62 dB (44.77 dB against 47.32 dB), over the limit. The fast corner's third harmonic has a part in quadrature, which the cubic's k3 cannot hold, so a fourth attempt added a second lag term, lag3 d(v^3)/dt, taken from the quadrature part of the block run's third harmonic.

| Attempt | Corner | Largest violation | Samples missed | Replay SNDR | sndr_error_db |
|---|---|---|---|---|---|
| 4 | tt | none (margin 0.0024 steps) | 0 | 43.12 dB | 0.04 dB |
| 4 | slow | none (margin 0.0157 steps) | 0 | 43.24 dB | 0.05 dB |
| 4 | fast | 0.00065 steps | 14 | 46.63 dB | 1.93 dB |

## 2 Causes

The step deck started the operating point with en low and raised en at 5 ns. The input network's switch then left the gate 18 mV below the converter's own DC point, and that offset decays with the network's 14.7 us, so the curve was expanded about the wrong point (centre 9.07 steps against the record's 7.77). Starting from the operating point with en high, as the SNDR deck does, gave 7.75 steps.

The static curve also misses the dynamic second harmonic of the control nodes (doc/notes/ring-dynamic-hd2.md). A block run with the test tone at the gate gives it as a term lag d(v^2)/dt in quadrature with the static k2: HD2 of -46.6 dBc from the block run against -46.2 dBc in the transistor record.

Even with that, no state reproduced every sample, and a linear programme with all sixteen stage deviations and the harmonics up to the fifth left free still missed by 0.017 steps. The record's advance drifts over its 256 clocks by about 0.008 steps a clock, because the rail tone starts at time zero and the input network's high-pass settles with 14.7 us. A quadratic and a cubic term in the replayed phase take that drift, and the model carries it as drift_hz_per_s and drift_hz_per_s2.

## 3 Fix

The model's tuning deck (benches/model/tuning.sp) drives the gate with the test tone through the input network from an operating point with en high, and the measurement fits the ring's phase, read at every sampler's decision instant, with three harmonics and the sixteen stage deviations. The replayed state holds the start phase, the mean advance and its slow drift, and the tone's two terms. The curve also carries lag3 d(v^3)/dt. At fast no state reproduces every sample yet: the violation of 0.00065 steps is about 0.5 ps of ring phase, and it leaves 14 samples and 1.86 dB of SNDR between the replay and the record, so the row holds there with 0.07 dB to spare. The margins are thin at every corner, so the bench prints the margin (replay_margin_steps, negative for a violation) and the samples that the replay misses.
