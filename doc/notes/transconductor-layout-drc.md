# Transconductor layout rule errors

## 1 What failed

The first drawing of the transconductor matched in LVS but gave two DRC errors of Sal.b (SalBlock space or notch 0.42 um) in the kit's deck (`signoff run signoff/transconductor.toml --only drc,lvs`), one between the mirror's degeneration resistors xRN and xRO and one between the source resistors xRM and xRD.

## 2 Cause

Each pair of matched rppd resistors stands side by side in the NMOS row, where the row builder leaves 0.8 um between neighbouring resistor bodies. The rppd PCell draws its SalBlock 0.2 um beyond the body on each side, so the two blocks of a pair were 0.40 um apart.

## 3 Fix

The gap between the SalBlock of two neighbouring resistors of equal length is filled with SalBlock over the field oxide, so that the pair has one block. The fill is computed from the placed PCells and drawn only where the space is under 0.42 um. The drawing is now clean in DRC and matches in LVS.
