# Ring layout rule errors

## 1 What failed

The first drawing of the ring passed LVS but gave 46 DRC errors in the kit's deck (`signoff run signoff/ring.toml --only drc,lvs`): 41 of M2.b (Metal2 space 0.21 um), 4 of pSD.b (pSD space 0.31 um) and one of EXTB.c (EXTBlock space to pSD 0.31 um).

## 2 Cause

Every via was given square landing pads of 0.30 um. On Metal2 lanes of 0.20 um at a pitch of 0.50 um, pads on neighbouring lanes at the same place left 0.20 um between them. The rppd of the ring bias stood 0.50 um from the inner edge of its tap ring, so its pSD and EXTBlock, which reach 0.18 um and 0.20 um beyond the body, came within 0.2 um of the ring's pSD.

## 3 Fix

Via pads are now long along their wire and as wide as the wire across it (0.29 um by 0.20 um on Metal2 and Metal3), so they never widen a lane. Devices start 0.80 um inside their tap ring. The drawing is now clean in DRC and matches in LVS.
