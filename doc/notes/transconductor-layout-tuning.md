# Tuning bench on the drawn transconductor

## 1 What failed

The tuning bench was run on the extracted transconductor and the drawn ring (`signoff sim signoff/transconductor.toml tuning --corner CORNER --out build/sim/CORNER`). The gain fell below the specification's 0.05 counts/mV at tt and slow, and at the fast corner the measurement stopped at the +300 mV overload level, where p0 gave only two rising edges in the settled part of the level. The table below gives the figures, with the run of the schematic transconductor on the same drawn ring (`signoff sim signoff/liaripple.toml tuning --corner tt --out build/sim/tt_schematic_gm`) for comparison.

| Run | steps_max | steps_min | centre_steps | gain_counts_per_mv | k2_over_k1 (1/V) |
|---|---|---|---|---|---|
| extracted transconductor, tt | 9.117 | 1.940 | 5.317 | 0.04584 | 0.400 |
| schematic transconductor, tt | 9.121 | 1.935 | 5.317 | 0.04585 | 0.402 |
| extracted transconductor, slow | 8.157 | 2.115 | 4.798 | 0.03851 | 0.519 |

## 2 Cause

The drawn transconductor moves no figure by more than 0.3%, so its 364 fF of wiring is not the cause. The tuning chain's centre is 66.5 MHz on the drawn ring, where the ring was sized for 87.5 MHz, because its wiring adds about 18 fF to every phase (see the note on the wiring load of the drawn ring), and the ring's drawing does not yet hold the control master's 150 Ohm degeneration of its schematic, so LVS of the ring fails. The gain scales with the ring's frequency and falls with it. At the fast corner the ring nearly stalls at the low-current end, 20.1 MHz at +80 mV and slower at +300 mV, read from the same record with the measurement's own level and frequency functions (8.86 steps at -80 mV, the range's largest). The schematic transconductor on the same drawn ring stops at the same level (`signoff sim signoff/liaripple.toml tuning --corner fast --out build/sim/fast_schematic_gm`).

## 3 Fix

None in the transconductor. The ring was then resized by 1.5 in current for its drawn load and drawn with its degeneration, the centre current set to 20 units, and the transconductor's degeneration shortened to 1.77 kOhm (commits adab89f, 9f71918 and the ones between). The tuning bench on the drawn ring then gave 7.0 to 7.7 steps of centre and 0.062 to 0.078 counts/mV over the corners, see the note on the ring's fixed delay and the README.
