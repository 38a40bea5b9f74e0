# Revision: the code's k2/k1 from the input's common mode

## 1 What failed

The revision's target for the code's |k2/k1| is 0.067 per volt at each corner (architecture section 9.4, HD2 of -60 dBc at 30 mV). The cells as they stand miss it at every corner. The table below gives the tuning bench's figures (rail steps alone with gnd quiet, fit over plus and minus 40 mV of vga - vgb; schematic, full staircase, part tuning of `make differential`, doc/differential-tuning.rst). The sndr record's bin 6 at tt is -54.8 dBc.

| Figure (1/V) | tt | slow | fast |
|---|---|---|---|
| code k2/k1 | +0.127 | +0.272 | +0.078 |
| ring a k2/k1 | +0.725 | +1.087 | +0.368 |
| ring b k2/k1 | -0.479 | -0.560 | -0.214 |

## 2 Cause

Every bench moves rail alone, so a differential input v reaches the gates with a common mode of v/2. The pair is symmetric, so for a fixed common mode its difference current is odd in v. Its gain, however, depends on the common mode, and that dependence appears as an even order in the code (k2/k1 is half of d ln G / dv_cm). The driven half's source follows its gate by about 0.63 v and the other half's by 0.21 v, while both summing nodes are held at nr by the common gates on one fixed vcas. The common part of the sources' movement (0.42 v) therefore changes the Vsd of both pair devices. At zero input the pair sits 81 mV above PSP's vdss at tt and 57 mV at slow, and on the driven half gm/gds runs from 32 to 84 over plus and minus 40 mV of input. Each half's transconductance falls by about gds/gm, so the gain rises with the common mode.

A DC sweep locates it (build/pair/tools/pair_dc.py, schematic, no mismatch). The gates are driven from ideal sources about the divider's vb, the bias tree and the pair are in place, and each ictl is loaded by its ring's diff_ring_bias. The code is predicted by mapping each ictl through the delay table (doc/sizing/diff_ring_delay.csv), and every fit uses the tuning bench's levels. The table below gives the figures of the cells as they stand (build/pair/dc/base_CORNER).

| Static figure (1/V) | tt | slow | fast |
|---|---|---|---|
| k2/k1 of ictla - ictlb, vga alone moving | +0.124 | +0.222 | +0.100 |
| k2/k1 of ictla - ictlb, vga and vgb in antisymmetry | 0.000 | 0.000 | 0.000 |
| code k2/k1 through the delay table, vga alone moving | +0.131 | +0.241 | +0.103 |

The static prediction follows the tuning bench within 0.03 per volt, so the cause is static, and a change can be judged by DC sweeps and confirmed by one tuning run. The pair note's sweep drove the gates in antisymmetry, which has no common mode and shows no even order. The rings' own curvature (about 0.53 per volt a ring at tt, from the delay table) cancels in the code.

Two diagnostic sweeps at tt confirmed the mechanism (build/pair/dc/p1_tt to p5_tt). A longer pair raises gm/gds and lifts the sources, and the code's static k2/k1 fell to 0.099, 0.086 and 0.082 per volt at l = 2, 3 and 4 um, while the gain fell by 12 to 25%, and at 4 um the gate would break the bound of one twenty-fifth of C_in. A 2 um pair with the summing nodes 30 mV lower (xCV at 1 um) gave 0.062 at tt, 0.120 at slow and 0.045 at fast, with the common gate out of saturation at zero input at tt and fast. Headroom alone cannot reach the target at slow.

## 3 Attempts

1. Summing nodes that follow the sources' common mode (scratch cells build/pair/cells_c1). xRS is split into two halves of 16 um (xRSA, xRSB), whose midpoint sm is the sources' common mode. xCV, now 1.8 um by 4 um with its body on vdda, runs from sm on a new 1 uA tail finger (xTM) into the existing xNV, so vcas sits one xCV below sm and both summing nodes move with the sources. xCV's Vsg is 0.13 V above the pair's, which keeps the summing nodes within 20 mV of nr at the three corners. The replica tail and half lose the finger that fed xCV before (30 fingers, 60 um). Each pair device's Vsd then carries only the differential part of its source's movement, which is antisymmetric between the halves. Static code k2/k1: +0.020 (tt), +0.033 (slow), +0.034 (fast), gain 0.098 counts/mV at tt (dc/c1_CORNER). Tuning bench at tt (full staircase, build/pair/runs/c1_tt, 3839 s of wall time on one thread): code k2/k1 +0.0035 per volt (rings +0.584 and -0.604), gain 0.0986 counts/mV, 2.03 to 9.81 steps, the 1 mV step within 0.42% of the gain, common-mode rejection 69.1 dB.
2. Attempt 1 with the gain's design point (build/pair/cells_g1, attempt 1 of doc/notes/diff-gain-point.md: halves of 10 um and a 12 uA centre). The table below gives the tuning bench at tt and slow (full staircase, build/pair/runs/g1_CORNER; fast not run) beside the static prediction (dc/g1_CORNER).

| Figure | tt | slow | fast |
|---|---|---|---|
| code k2/k1 (1/V) | +0.021 | +0.019 | not run |
| ring a, ring b k2/k1 (1/V) | +0.698, -0.682 | +0.894, -0.893 | not run |
| static code k2/k1 (1/V) | +0.022 | +0.029 | +0.032 |
| common-mode rejection (dB) | 73.2 | 69.3 | not run |
| wall time (s) | 3817 | 4785 | not run |

Attempt 2 meets the target on the schematic at tt and slow, with scratch copies of the cells. Its tuning run at fast was started too late to finish and gave no figure, so fast rests on the static prediction alone (+0.032). The change costs common-mode rejection: the summing nodes now carry the input's common mode, the sinks and centre sources turn it into a current of about 4 uA per volt common to both rings, and the rejection falls from 95 to 105 dB to 69 to 73 dB at tt and slow against the target of 30 dB. It also moves margin from the common gate at fast (-11 mV at zero input against 3 mV) and from the pair at slow (39 mV against 57 mV). The target stays open in signoff/pending (differential_k2_target) until the cells carry the change. Best figures +0.0035 at tt (attempt 1) and +0.021 and +0.019 at tt and slow (attempt 2); fast not run. Not done: the tuning bench at fast, the sndr records (bin 6, phase HD2), the start-up bench, the input bench and the mismatch seeds were not rerun on the change.
