# Ring on its floor current alone

## 1 Run

The design review's overload case (DR9) is a rail step that lets the transconductor take all of the control current for several microseconds, so that the ring runs on its floor current alone and its keepers keep only their floor share. The overload run holds ictl at vssa for 20 us, feeds the floor current from the bias tree, loads every phase with the bank's phase buffer and its wire, and draws mismatch with five fixed seeds. The ring starts from its operating point with en low, and en rises at 5 ns. The run passes when p0, p4, p8 and p12 each make at least 8 full-swing edges (10% and 90% of the supply) in the last 1 us, with no gap over 100 ns. It is run outside CI by `make overload`, which calls `signoff sim benches/overload.toml overload -j 2 --out build/overload`.

## 2 Result

The figures below are from the schematic with wire loads, made by `signoff sim benches/overload.toml overload --corner slow -j 1 --out build/overload_slow` and the same with `--corner fast` and `--out build/overload_fast`. edges_end is the least count of full-swing edges in the last 1 us over the four phases, and the frequency is the lowest of the four.

| Seed | slow: edges_end | slow: frequency | fast: edges_end | fast: frequency |
|---|---|---|---|---|
| 1 | 69 | 34.7 MHz | 44 | 22.3 MHz |
| 2 | 43 | 21.8 MHz | 31 | 15.8 MHz |
| 3 | 47 | 23.6 MHz | 33 | 16.7 MHz |
| 4 | 53 | 26.8 MHz | 37 | 18.5 MHz |
| 5 | 64 | 32.4 MHz | 42 | 21.3 MHz |

The ring still oscillates at full swing after 20 us at every seed of both corners, in its fundamental mode (p4 a quarter period behind p0 at slow seeds 1 and 2, the two checked). With the maximum step of 0.5 ns each run took 6 to 7 minutes on one thread, with the machine shared by other runs (34.5 minutes for the five slow seeds in turn).

The floor-only frequency spreads by a factor of 1.6 over five seeds at the slow corner (1.7 to 2.8 steps a clock), and it is above the 12% of the centre current that the architecture's range budget assumes for the floor (section 4.1). The small floor master of the ring (0.5 um by 0.26 um) is the likely source of the spread. Neither carries a row, and both bear on ring_steps_low at +80 mV, which the tuning bench measures.

## 3 Rerun on the drawn ring

After the ring was resized and drawn, `make overload` (commit bdd5302, benches/overload.toml with the ring's layout key, so the extracted ring with mismatch, the bias tree from its schematic) gave the figures below. Every seed at both corners still oscillates at full swing after 20 us at zero control current.

| Seed | slow: edges_end | slow: frequency | fast: edges_end | fast: frequency |
|---|---|---|---|---|
| 1 | 59 | 29.6 MHz | 42 | 21.0 MHz |
| 2 | 82 | 41.0 MHz | 54 | 27.2 MHz |
| 3 | 82 | 41.1 MHz | 54 | 27.1 MHz |
| 4 | 60 | 30.2 MHz | 42 | 21.2 MHz |
| 5 | 70 | 35.1 MHz | 48 | 24.4 MHz |
