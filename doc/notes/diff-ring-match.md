# Resized ring: matching of the two rings

## 1 What failed

The revision's target of 44 dB in every seed of the mismatch run (architecture section 9.4) is missed in seed 3 at tt: 43.10 dB, with the other four seeds at 49.09 to 50.91 dB (sndr bench, schematic, `make differential`, parts all and seeds, which gave the same figure for the seed). In that seed ring b's gain is 13% under ring a's (0.0427 against 0.0490 counts/mV) and its mean advance 8% under (5.62 against 6.09 steps), and the code's HD2 (bin 6) is -43.9 dBc against -54.8 dBc at tt without mismatch. The even orders cancel only as far as the two rings match.

## 2 Cause

python/liaripple/diff_ring_match.py runs one diff_ring on bench currents (10 and 12 uA of control current, 1.1 uA of floor) in the kit's mismatch models at tt, one run for each seed and current. Over seeds 1 to 12 the ring's centre spreads with a sigma of 11.5% (mean 75.0 MHz) and its gain with a sigma of 6.8% (mean 5.91 MHz per uA, 21% from the lowest to the highest seed). The pair's share is far smaller: each ring's centre current has a sigma of 1.5% (doc/notes/diff-pair-sizing.md). The ring's bias sets every stage from one control master (xMC, 0.47 um2 of gate), one PMOS copy diode (xCC) and its feed (xYC), each under 0.5 um2, where the single-ended ring's master has 1.56 um2.

## 3 Attempts

1. Every starving device and every device of the ring's bias at twice the length and twice the width (l = 0.52 um, four times the gate area, the mirror ratios kept; scratch copy of the cell, same tool, seeds 1 to 12): centre sigma 6.1% (mean 84.7 MHz), gain sigma 3.8% (mean 6.81 MHz per uA, 12% from lowest to highest). The spread halves, as the area predicts, but the ring runs 13% faster on the same current, so the centre and the pair's trim would have to be set again and every bench of the revision rerun. It is not in the cell yet, and the converter's seed 3 has not been rerun with it.

The target stays open in signoff/pending (differential_sndr_mismatch_target) with one attempt of three made on the ring alone.
