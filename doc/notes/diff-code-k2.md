# Revision: the code's k2/k1 over its target

## 1 What failed

The revision's target for the code's |k2/k1| is 0.067 per volt at each corner (architecture section 9.4, HD2 of -60 dBc at 30 mV). The tuning bench (rail steps alone with gnd quiet, fit over plus and minus 40 mV of vga - vgb; part tuning of `make differential`, schematic, doc/differential-tuning.rst) gives +0.127 at tt, +0.272 at slow and +0.078 at fast. Each ring carries a larger term (ring a +0.72 and ring b -0.48 per volt at tt), which is mostly the ring's own curvature and cancels, and the code keeps their difference.

## 2 Cause

A rail step moves the driven half's source with its gate, while the other half's source stays. The summing nodes were held at nr by common-gate devices on one fixed vcas, so the driven pair device's Vsd changed with the input's common mode, on one side only. Its output current then carries an even-order term that does not cancel between the halves. Attempt 1 below, which lets the summing nodes follow the sources, takes the code's term at tt from +0.127 to +0.0035 per volt on the same bench, which confirms the cause.

## 3 Attempts

1. vcas taken from the sources' common mode (scratch cells, build/pair/cells_c1): xRS split into two halves of 16 um with their midpoint sm, one tail finger (xTM) feeding the cascode diode xCV from sm, xCV at 1.8 um by 4 um with its body on vdda so that vcas sits 0.13 V above the pair's Vsg below the sources and the summing nodes stay within 20 mV of nr, and the replica tail and half back to 30 fingers. The summing nodes now follow the sources. Tuning bench at tt (full staircase, build/pair/runs/c1_tt, 3839 s on one thread with other runs sharing): code k2/k1 +0.0035 per volt (rings +0.584 and -0.604), gain 0.0986 counts/mV, least advance 2.03 steps, common-mode rejection 69 dB (105 dB before, target 30 dB). This meets the target at tt. Slow and fast were not run with this change alone.
2. Attempt 1 with the gain's design point (build/pair/cells_g1, doc/notes/diff-gain-point.md attempt 1): code k2/k1 +0.021 per volt at tt (build/pair/runs/g1_tt, 3817 s) and +0.019 at slow (build/pair/runs/g1_slow, 4785 s), both within the target. The run at fast was started too late to finish before this record.

The target is met at tt and slow by a scratch copy of the cells and stays open in signoff/pending (differential_k2_target) until the cells carry the change and every bench of the revision (sndr at every corner and seed, tuning at fast, start-up, input and noise) is rerun on it. Best figures +0.0035 (tt, attempt 1) and +0.019 (slow, attempt 2); fast is not measured.
