# Resized ring: matching of the two rings

## 1 What failed

The revision's target of 44 dB in every seed of the mismatch run (architecture section 9.4) is missed in seed 3 at tt: 43.10 dB, with the other four seeds at 49.09 to 50.91 dB (sndr bench, schematic, `make differential`, parts all and seeds, which gave the same figure for the seed). In that seed ring b's gain is 13% under ring a's (0.0427 against 0.0490 counts/mV) and its mean advance 8% under (5.62 against 6.09 steps), and the code's HD2 (bin 6) is -43.9 dBc against -54.8 dBc at tt without mismatch. The even orders cancel only as far as the two rings match.

## 2 Cause

python/liaripple/diff_ring_match.py runs one diff_ring on bench currents (10 and 12 uA of control current, 1.1 uA of floor) in the kit's mismatch models at tt, one run for each seed and current. Over seeds 1 to 12 the ring's centre spreads with a sigma of 11.5% (mean 75.0 MHz) and its gain with a sigma of 6.8% (mean 5.91 MHz per uA, 21% from the lowest to the highest seed). The pair's share is far smaller: each ring's centre current has a sigma of 1.5% (doc/notes/diff-pair-sizing.md). The ring's bias sets every stage from one control master (xMC, 0.47 um2 of gate), one PMOS copy diode (xCC) and its feed (xYC), each under 0.5 um2, where the single-ended ring's master has 1.56 um2.

## 3 Attempts

1. Every starving device and every device of the ring's bias at twice the length and twice the width (l = 0.52 um, four times the gate area, the mirror ratios kept; scratch copy of the cell, same tool, seeds 1 to 12): centre sigma 6.1% (mean 84.7 MHz), gain sigma 3.8% (mean 6.81 MHz per uA, 12% from lowest to highest). The spread halves, as the area predicts, but the ring runs 13% faster on the same current, so the centre and the pair's trim would have to be set again and every bench of the revision rerun. It is not in the cell yet, and the converter's seed 3 has not been rerun with it.
2. Attempt 1's sizes with the centre set back: every starving device, every keeper tail and every device of the ring's bias at twice the width and twice the length (l = 0.52 um), and the control master at seven fingers in place of six, so that each inverter starves on 8/7 of ictl in place of 8/6 (scratch copy of the cell, build/match/a2). The devices and their order are the cell's, so each seed draws the same normalised mismatch as with the cell, at half the sigma. On the ring alone (diff_ring_match, seeds 1 to 12, tt) the centre spreads with a sigma of 3.7% (mean 74.5 MHz) and the gain with 2.4% (mean 5.88 MHz per uA, 7.3% from lowest to highest). The delay table (delay_table.py, bench currents, 1.1 uA of floor) gives 75.1 MHz at 10 uA and 5.9 MHz per uA at tt, as the cell does, 72.1 MHz and 5.4 MHz per uA at slow (cell 69.4 and 5.3), and 67.4 MHz and 5.4 MHz per uA at fast (cell 73.2 and 5.8). At 2.5 uA the ring runs at 28.6, 28.3 and 25.9 MHz (cell 27.9, 26.3 and 27.5), and at 10 uA it draws 49.0, 37.4 and 60.9 uA. With en low and 20 uA of control current the start kick holds p0 at 6.2% and p8 at 94.2% of the supply at fast (cell 7.1% and 93.4%), and every phase is at full swing 4.5 ns after en from the operating point and 8.0 ns after en from the latched state (cell 4.1 and 7.4 ns). In the converter's seed 3 at tt (sndr bench, schematic) ring b's gain is 7.2% under ring a's (0.0465 against 0.0501 counts/mV) and its mean advance 4.9% under (6.07 against 6.38 steps). The code's SNDR is 49.69 dB, its gain 0.0966 counts/mV and its HD2 (bin 6) -52.0 dBc, at 0.768 mW. This meets the target in seed 3.

Attempt 2 meets the target in seed 3 (49.69 dB against 44 dB), so no third attempt was made. The target stays open in signoff/pending (differential_sndr_mismatch_target) until the cell carries attempt 2 and the revision's benches are rerun with it. The other four seeds, the tuning bench's range (the ring is now 8% slower at fast at the centre), the start-up bench and the noise bench have not been run on it.
