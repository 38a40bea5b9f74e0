# Control currents on the master's diode node

## 1 What failed

In the first cut the main device's drain and the subtraction mirror's drain sat on ictl, the gate of the ring's control master. At the fast corner ictl fell to 0.36 V, the mirror lost its headroom, the output offset reached 18.6 uA against a centre of 16 uA, and the mirror's current followed ictl. The tuning bench gave k2/k1 of -2.4 per volt there and the sndr bench 28.8 dB. Typical met its row only because that expansion balanced a compression in the ring's PMOS copy, and the two terms follow different corners.

## 2 Cause

ictl is a diode node whose voltage moves with the current and with the corner (0.29 V at fast to 0.48 V at slow at the centre current). Every device whose drain sits there has an output current that depends on it, so the offset and the curvature of the transconductor followed the ring master.

## 3 Fix

The currents now meet at a summing node, isum, at the source of a common-gate PMOS (xPC) whose drain feeds the master. The bias tree's centre current also enters at isum. A replica diode (xPV, one finger of xPC at 1.5 uA) hangs from the mirror's diode node nd and sets the common-gate bias vcas one Vsg below nd, so isum sits at nd at every corner. Main and dummy then see equal drains, and so do the mirror's input and output.

The mirror keeps nd near 0.55 V at every corner by running in weak inversion with 1.66 kOhm of degeneration. Its threshold falls at the fast corner while its current and the drop across the resistors rise, and the two cancel. A first mirror in strong inversion put nd at 0.77 V at fast, where it left the main device without headroom, and one with 1 kOhm put it below the replica's need at slow.

A DC sweep of the transconductor and bias tree into the ring's bias block (scratch deck, schematic) gives the offsets in the table.

| Sizing | slow | tt | fast |
|---|---|---|---|
| isum held by a resistor-biased common gate | -2.0 uA | -0.7 uA | +2.1 uA |
| isum held at nd by the replica diode | -0.1 uA | -0.1 uA | -0.2 uA |

With the replica the output offset is below 2% of the centre current at every corner, against 5% allowed.

The tuning bench then gave the figures in the table (schematic, `signoff sim signoff/liaripple.toml tuning --corner CORNER --out build/tune_a_CORNER`). The centre's spread between slow and fast is a ratio of 1.05.

| Corner | Centre (steps) | Gain (counts/mV) | k2/k1 (1/V) | Steps at -80 mV | Steps at +80 mV |
|---|---|---|---|---|---|
| tt | 7.41 | 0.0642 | +0.37 | 12.72 | 2.69 |
| slow | 6.86 | 0.0554 | +0.47 | 11.68 | 3.01 |
| fast | 7.19 | 0.0647 | +0.11 | 11.99 | 2.17 |

The remaining curvature is the ring's own compression, see the note on the ring's fixed delay.
