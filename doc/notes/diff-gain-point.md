# Revision: the code's gain under its design point

## 1 What failed

The revision's design point is 0.12 counts/mV of the code at tt (architecture section 9.4, DR21). The cells as they stand give 0.097 in the sndr record and 0.099 in the tuning bench at tt, and 0.088 to 0.095 at slow and fast (schematic, `make differential`). The row's limit of 0.05 holds at every corner.

## 2 Cause

The pair was trimmed for a ring that tunes by 7.5 MHz per uA, while the resized ring tunes by 5.9 MHz per uA at its centre (doc/sizing/diff_ring_delay.csv). A shorter degeneration raises the gain, but the lowest ring at +80 mV already sits at 2.03 steps at tt, 1.71 at slow and 2.22 at fast (doc/differential-tuning.rst), so the centre must rise with the gain. The ring's range (1 to 15 steps a clock at plus and minus 80 mV of differential and common-mode input), the power row (1.2 mW at tt, 0.763 mW now) and the noise target (120 uV, 103.6 uV now) bound the change.

The gain and the range are predicted by a DC sweep of the pair and bias with the gates driven directly and each ring's frequency read from the delay table (build/pair/tools/pair_dc.py, schematic). On the cells as they stand it gives 0.098 counts/mV and a least advance of 1.93 steps at tt against 0.099 and 2.03 in the tuning bench.

## 3 Attempts

1. Shorter degeneration and a higher centre, on the common-mode vcas of doc/notes/diff-code-k2.md (scratch cells build/pair/cells_g1). xRS is 20 um in two halves of 10 um (from 32 um). Each micrometre of xRS adds about 0.15 kOhm to the inverse of each ring's transconductance (the pair note's trim), so 20 um makes about 0.12 uA/mV into each ring at tt. The centre is 12 uA (24 units in xPCA and xPCB, from 20), about 7.0 steps a clock, which keeps the least advance near 1.7 steps at slow. The table below gives the tuning bench (full staircase, build/pair/runs/g1_CORNER; the run at fast was started too late to finish) and the noise bench (build/pair/runs/noise_g1_CORNER), both schematic.

| Figure | tt | slow | fast |
|---|---|---|---|
| code gain (counts/mV) | 0.1188 | 0.1089 | not run |
| centre (steps) | 7.07 | 6.38 | not run |
| least and most advance at plus and minus 80 mV (steps) | 2.17, 11.43 | 1.81, 10.34 | not run |
| advance at plus and minus 80 mV of common mode (steps) | 6.88 to 7.22 | 6.17 to 6.53 | not run |
| 1 mV step against the gain (%) | -0.28 | -0.21 | not run |
| noise, estimate (uV rms) | 93.6 | 90.7 | 98.9 |
| static gain (counts/mV) | 0.1177 | 0.1083 | 0.1109 |

With the cells as they stand the noise bench gives 103.6 uV at tt (build/pair/runs/noise_base_tt). The power was not measured. The DC sweep puts the pair, bias and masters at 161.8 uA against 155.2 uA at tt, and the delay table puts each ring 6.9 uA higher at 12 uA, which makes about 0.79 mW against 0.763 mW.

The design point is met within 1% at tt on the schematic by attempt 1, with scratch copies of the cells, and the range and noise hold at tt and slow; at fast only the noise bench and the static sweep were run. The target stays open in signoff/pending (differential_gain_target) until the cells carry the change. Best figure 0.1188 counts/mV at tt. Not done: the tuning bench at fast, the sndr records, the power row, the start-up and input benches and the mismatch seeds were not rerun on the change.
