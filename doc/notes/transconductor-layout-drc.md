# Transconductor layout rule errors

## 1 What failed

The first drawing of the transconductor matched in LVS but gave two DRC errors of Sal.b (SalBlock space or notch 0.42 um) in the kit's deck (`signoff run signoff/transconductor.toml --only drc,lvs`), one between the mirror's degeneration resistors xRN and xRO and one between the source resistors xRM and xRD. When the resistors were moved into a block of their own beside the pair, the same run gave one error of M3.d (Metal3 area 0.144 um2) on the column that carries nd to the replica.

## 2 Cause

The row builder leaves 0.8 um between neighbouring resistor bodies, and the rppd PCell draws its SalBlock 0.2 um beyond the body on each side, so the blocks of two neighbours were 0.40 um apart. The nd lanes on both sides of the gap before the replica came to the same height, so their column was a single via with its 0.2 um by 0.29 um pad.

## 3 Fix

The gap between the SalBlock of two neighbouring resistors is filled with SalBlock over the field oxide over their common length, so that the row has one block. The fill is computed from the placed PCells and drawn only where the space is under 0.42 um. Every column between blocks is drawn at least 0.6 um long. The drawing is now clean in DRC and matches in LVS.
