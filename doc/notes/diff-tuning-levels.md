# Revision's tuning levels too short to read

## 1 What failed

In the first `make differential` run (commit c3c8e98) the tuning bench of the revision gave no figure at tt and at fast. Its measurement stopped at tt on the level of -1 mV ("pa0: only 2 rising edges of p0 after settling") and at fast on the level of -20 mV (pb0, the same message).

## 2 Cause

The measurement reads a ring's frequency over the last 60% of each level and needs three rising edges there. The staircase gave the 1 and 20 mV levels 60 ns and the 40 mV levels 80 ns, so 36 ns were left to read. A ring near its centre of 6 steps runs at about 76 MHz, a period of 13 ns, and a ring slowed by 20 mV at about 15 ns, so the window held two or three edges depending on where they fell. The deck's comment had checked only the 80 mV levels, where the slow ring is slowest.

## 3 Fix

Every differential level below 80 mV is now 120 ns long, which leaves 72 ns, three periods of the slower ring at 40 mV (about 19 ns at tt). The run is 1540 ns instead of 1220 ns. The three corners were rerun as the part tuning of `make differential` (doc/differential.rst).
