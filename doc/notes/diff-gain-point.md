# Revision: the code's gain under its design point

## 1 What failed

The revision's design point is 0.12 counts/mV of the code at tt (architecture section 9.4, DR21). The cell gives 0.097 in the sndr record and 0.099 in the tuning bench at tt (schematic, `make differential`); the row's limit of 0.05 holds at every corner.

## 2 Cause

The pair was trimmed for a ring that tunes by 7.5 MHz per uA, and the resized ring tunes by 5.9 MHz per uA at its centre (doc/sizing/diff_ring_delay.csv). A shorter degeneration raises the gain, but the lowest ring at +80 mV already sits at 2.03 steps at tt and 1.71 at slow, so the centre must rise with it.

## 3 Attempts

1. The common-mode vcas of doc/notes/diff-code-k2.md (attempt 1), xRS at 20 um in two halves of 10 um (0.122 uA/mV into each ring at tt), and the centre at 12 uA (24 units in xPCA and xPCB in place of 20), about 7.0 steps a clock (scratch cells, build/pair/cells_g1). Tuning bench (full staircase, schematic): at tt 0.119 counts/mV, centre 7.07 steps, 2.17 to 11.43 steps over plus and minus 80 mV, 1 mV step within 0.28% of the gain, common-mode rejection 73 dB (build/pair/runs/g1_tt); at slow 0.109 counts/mV and a least advance of 1.81 steps (1.71 with the cell; build/pair/runs/g1_slow). The noise bench at tt gives 93.6 uV against 103.6 uV with the cell (build/pair/runs/noise_g1_tt). This meets the design point at tt. The run at fast was started too late to finish before this record, and the power at the higher centre was not measured.

The design point is met at tt by a scratch copy of the cells and stays open in signoff/pending (differential_gain_target) until the cells carry the change and every bench of the revision is rerun on it, the fast corner's range and the power included. Best figure 0.119 counts/mV at tt (attempt 1).
