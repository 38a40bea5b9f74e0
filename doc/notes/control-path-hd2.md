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

## 3 Attempt taken to CI and reverted: a bleed through the common-gate device

This circuit was committed (commit 04b9aa1, with Newton's starts for two decks in commits c9dfa13 and 05b7ef4) and reverted, so the cells are those of commit b35a16c. The bias tree sent a bleed of 40 uA into isum and takes it out of ictl, so the common-gate device carried 65 uA and the summing node's lag fell and moved less with the signal. The sink was fed from the same PMOS units as the source through a 1:1 mirror. The master's degeneration was a triode NMOS (4.3 um by 0.26 um, gate at vdda, 240 Ohm at tt), whose resistance follows the strength of the ring's switches over process and temperature, as the compression does. The master was as wide as a slave (6.4 um), which takes back the gain that the stronger degeneration adds, and the centre was 22 units. The replica diode of the common-gate device ran at 3 uA, about half of the common-gate device's density, so isum sat 40 to 60 mV above the mirror's diode.

The model's tuning deck gave the figures in the table for the attempt (scratch configuration, extracted core; the sink was then fed through a 1:8 mirror, at the same current densities as the 1:1 mirror of the cell).

| Corner | f0 (MHz) | k1 (GHz/V) | k2/k1 (1/V) | static HD2 (dBc) | lag HD2 (dBc) | total (dBc) |
|---|---|---|---|---|---|---|
| tt | 94.8 | 0.871 | +0.059 | -61.3 | -56.5 | -55.3 |
| ss, 1.14 V, 105 C | 93.8 | 0.722 | +0.227 | -49.5 | -56.2 | -48.7 |
| slow | 84.3 | 0.705 | -0.046 | -63.3 | -57.9 | -56.8 |
| fast | 95.1 | 0.932 | -0.063 | -60.6 | -57.2 | -55.5 |

The replica's lower density cost the subtraction's offset. With isum above nd, the main device runs at a smaller Vsd than the dummy and the mirror's output at a larger Vds than its diode. The offset (main less mirror less the replica's current, gate at vb, ictl held at 0.38 V; operating point of the schematic transconductor and bias tree, scratch deck) is -1.81 uA at tt, -1.50 at slow, -2.27 at fast, -1.98 at ss, 1.14 V, 105 C and -1.74 at ff, 1.26 V, -40 C, 6.4% to 9.5% of the ring's current, against -0.37 to +0.08 uA for the circuit of commit b35a16c. That is over the architecture's bound of 5% of the centre current (section 3.2). The centre of 22 units was trimmed with the offset in place, and the ring's current at zero input spanned 22.9 to 24.6 uA over the five corners against 21.5 to 25.1 uA before.

## 4 Attempts on the way to it

Each attempt ran the model's tuning deck on a scratch copy of the cells (extracted core). Figures are k2/k1 in 1/V and the total HD2 in dBc.

| Attempt | tt | ss, 1.14 V, 105 C | slow | fast |
|---|---|---|---|---|
| bleed of 40 uA alone, rppd degeneration of 150 Ohm | +0.414, -44.1 | +0.734, -39.2 | +0.165, -51.3 | +0.587, -41.3 |
| bleed of 40 uA and 300 Ohm of rppd | +0.035, -57.6 | +0.423, -43.9 | | |
| bleed of 40 uA and a triode NMOS of 3.4 um | +0.099, -54.4 | +0.288, -47.0 | -0.047, -57.1 | +0.106, -55.3 |
| the cell's bias tree with the replica at 5 uA (isum at the mirror's diode) and a triode of 4.3 um | +0.000, -56.6 | | | -0.343, -45.6 |

The bleed alone cut the lag's HD2 by 9 to 14 dB, but the summing node's logarithmic swing, working against the transconductor's output conductance, had been an expansive term (strongest at fast), and the bleed shrank it. A resistor from isum to the mirror's diode, meant to restore that term, moved the centre to 33 MHz, because the mirror copies the resistor's current back into isum. With isum held at the mirror's diode, the fast corner turned expansive. The sink's first feed, a diode at an eighth of its current, raised the noise estimate to 119.5, 120.4 and 122.4 uV at tt, slow and fast; the 1:1 mirror gives 92.6, 92.6 and 96.1 uV (`signoff sim signoff/liaripple.toml noise`).

The tuning bench's operating point, which starts with en low, failed at tt and at ff, 1.26 V, -40 C after gmin and source stepping with the bleed; the attempt gave the deck nodesets (section 6).

## 5 Start-state runs

The start-state bench was then changed to take iref at 10 uA alone and to read each run from 200 and 250 ns (commit fba7aa2), and it was run on the circuit of section 3 (extracted core, 10 ps bound, reltol 1e-4). That run did not complete. A run to 1540 ns writes its last word for the edge at 1522.5 ns, so the one run that ended (ss, 1.14 V, 105 C, p6 to p13 low) failed the record from 250 ns and printed no figure; the bench now runs to 1560 ns (commit f28106e). The other seven runs were stopped by a mistaken kill of the wrong process, between 1162 and 1518 ns. The figures below are read with the project's measure (sndr.measure) from the records that the runs wrote, for every 256-clock record that they hold whole, with the rail tone taken as its set 30 mV for the gain.

| Corner, phases low at the start | from 100 ns | from 150 ns | from 200 ns | from 245 ns |
|---|---|---|---|---|
| tt, p0 to p7 | 49.82 | 49.40 | | |
| tt, p2 to p9 | | | | |
| tt, p4 to p11 | 51.42 | 50.91 | 50.27 | |
| tt, p6 to p13 | 51.10 | 51.94 | | |
| ss, 1.14 V, 105 C, p0 to p7 | 41.90 | 41.79 | 42.99 | |
| ss, 1.14 V, 105 C, p2 to p9 | 42.32 | 42.31 | 44.81 | |
| ss, 1.14 V, 105 C, p4 to p11 | | | | |
| ss, 1.14 V, 105 C, p6 to p13 | 42.98 | 43.20 | 46.13 | 45.72 |

SNDR in dB; an empty cell is a record that the run did not hold whole. Bin 6 reads -53.4 to -63.9 dBc at tt and -43.5 to -48.1 dBc at ss, 1.14 V, 105 C; the gain is 0.0685 counts/mV at tt and 0.0570 at ss, 1.14 V, 105 C, and no word was rejected. Every record read holds its row (43 dB at tt, 38 dB at ss, 1.14 V, 105 C), but no whole run of the bench was made on that circuit.

The circuit of commit b35a16c ran in the same bench at ss, 1.14 V, 105 C from p2 to p9 low (the run completed; read in the same way): 45.75, 44.98, 45.07 and 46.04 dB from 100, 150, 200 and 245 ns, with bin 6 at -47.2 to -48.8 dBc. With iref at 10 uA alone the bench therefore did not show a miss at that corner for that start state, though the ring's own second harmonic there is 6 dB lower with the bleed (section 3); at this corner the records' bin 6 follows the quantisation pattern as much as the ring's curvature.

## 6 CI run of the attempt, and why it was reverted

`bash .ci/run` on a clean clone of commit 05b7ef4 was stopped after its sndr bench, because the sndr bench at fast failed the model's agreement row: the model's replay of the fast record gave 50.62 dB against the transistors' 48.07 dB, 2.61 dB against the row's 2 dB (the replay found no state that reproduces every sample: 18 samples missed, largest violation 0.009 steps; it was 1.929 dB for the circuit of commit ad13fca). In the same run the attempt gave 47.30, 48.34 and 48.07 dB at tt, slow and fast (43.12, 43.24 and 44.77 before), 43.41 to 51.77 dB over the five mismatch seeds, 0.0685, 0.0555 and 0.0730 counts/mV, 1.023 mW at tt (0.918 before, limit 1.2), and bin 6 at -56.1, -50.5 and -54.1 dBc. The other benches of that run were stopped before they ended. A row that was met must stay met, so the attempt was reverted whole. Taking it again needs the model's replay at fast within 2 dB, and a Newton start for the tuning bench at ff, 1.26 V, -40 C: with the nodesets of commit 05b7ef4 its operating point there came only from a transient start, and with the phases set as well (commit 04b9aa1) after a failed dynamic gmin stepping, where its record gave 14.21 steps at -80 mV (15.09 before).

An earlier CI run of commit 04b9aa1 stopped on the slow corner's ring mismatch deck, whose operating point with the triode degeneration failed from zero for the sign-off's seed 7 (commit c9dfa13 gave it a nodeset).

## 7 Start-state bench with each ph loaded, on the cells as they stand

The bench was changed (commit 19eed2b) to load each ph with one kit sg13g2_inv_1 on a supply of its own, as the logic's input loads it at the top level, to read each run as 31 records every 5 ns from 100 to 250 ns with the lowest held to the row, and to add one case at each corner with vdda through 1 Ohm and the clock's first rising edge at 1 ns (at tt also the tone starting at the rail's mean going down). Before it, the bench's ph were unloaded, vdda went through the sndr deck's 0.5 Ohm and the clock's first edge was at 2.5 ns, and at ss, 1.14 V, 105 C those details drew records 6 to 7 dB above the miss of the same corner under the top level's conditions.

`make start-states` on commit 19eed2b (cells of commit b35a16c, extracted core, 10 ps bound, reltol 1e-4, iref 10 uA alone) ran whole in 6390 s with ten runs on eight cores and ended SIGNOFF FAIL on sndr_typical. Figures read from each run's printed records:

| Corner, phases low at the start, sources | lowest record (dB) | its start | highest (dB) | bin 6 (dBc) |
|---|---|---|---|---|
| tt, p0 to p7, deck's | 46.52 | 147.5 ns | 50.18 | -55.3 to -50.1 |
| tt, p2 to p9, deck's | 45.09 | 187.5 ns | 48.10 | -50.6 to -46.4 |
| tt, p4 to p11, deck's | 43.16 | 187.5 ns | 44.83 | -46.0 to -44.0 |
| tt, p6 to p13, deck's | 46.12 | 152.5 ns | 49.76 | -52.3 to -48.2 |
| tt, p0 to p7, 1 Ohm, edge at 1 ns, tone down | 42.63 | 111.0 ns | 44.17 | -45.0 to -43.4 |
| ss, 1.14 V, 105 C, p0 to p7, deck's | 42.86 | 172.5 ns | 44.20 | -45.2 to -44.0 |
| ss, 1.14 V, 105 C, p2 to p9, deck's | 42.86 | 187.5 ns | 44.83 | -47.5 to -45.1 |
| ss, 1.14 V, 105 C, p4 to p11, deck's | 42.53 | 167.5 ns | 45.03 | -46.5 to -44.3 |
| ss, 1.14 V, 105 C, p6 to p13, deck's | 44.52 | 187.5 ns | 45.90 | -52.2 to -48.4 |
| ss, 1.14 V, 105 C, p2 to p9, 1 Ohm, edge at 1 ns | 38.15 | 136.0 ns | 39.32 | -39.5 to -38.6 |

The gain's least record was 0.0720 to 0.0721 counts/mV at tt and 0.0574 to 0.0575 at ss, 1.14 V, 105 C, and no word was rejected. The tt row (43 dB) is missed by the case with the top level's sources, by 0.37 dB. The row at ss, 1.14 V, 105 C (38 dB) holds in every record of this bench, by 0.15 dB at least, so the bench does not show the miss that runs with the same conditions and other small source details read there (37.43 to 38.40 dB); it shows that the row has no margin, and bin 6 at -38.6 to -39.5 dBc is the largest error in band.

## 8 Why the model's replay at fast misses by about 2 dB

The model's replay (model_bench.agreement) fits a start state, a drift and the tone to the transistor record with the tuning harmonics held at the block values, and runs the model from it. Its SNDR differs from the record's where the replayed phase sits on the other side of a step from the record's. The sndr bench at fast was run alone for both circuits (`signoff sim signoff/liaripple.toml sndr --corner fast --samples 0`, the sign-off's deck and views; it gave the same figures as the CI runs, 44.77 and 48.07 dB) and its records read with a scratch script that repeats the replay's linear programme with free harmonic terms.

| Circuit | transistor / replay SNDR (dB) | samples missed | margin, block harmonics (steps) | margin, free HD2 | margin, free HD2 and HD3 | HD3 fitted / block (dBc) |
|---|---|---|---|---|---|---|
| commit b35a16c | 44.77 / 46.63 | 14 | -0.0007 | -0.0039 | +0.0111 | -48.1 / -58.7 |
| bleed attempt (commit 05b7ef4) | 48.07 / 50.62 | 18 | -0.0090 | -0.0005 | +0.0072 | -48.7 / -58.8 |

In both circuits no state reproduces every sample with the block-derived harmonics, and one does once a third harmonic about 10 dB above the block-derived k3 is let free (the fitted values are the centres of the programme's feasible sets, not least-squares estimates). Each missed pair of samples is one phase sample a step off. Nine such single-step errors of random sign, spread over the record, put about -49 dBc into the five noise bins (an estimate from their count and the first difference's gain at bins 1 to 6), which is the size of the SNDR gap. The miss of the model's agreement at fast is therefore not the bleed's own: the model lacks a third-harmonic term that the whole converter has and the tuning deck does not show, and with the lower HD2 of the attempt the same few missed samples weigh more. The next attempt at the control path needs that term found first (the tuning deck's k3 against the converter's record, at fast).
