# Resized ring of the revision: sizing

## 1 Aim

Architecture section 9.3 asks for two rings at about half of the single-ended ring's current (181 uA at tt on the extracted core) near 80 MHz, each with its own decoupling. The ring's own curvature and the lag of its diode nodes are even-order and cancel between the two rings, so the measures that the single-ended ring took against them can be undone.

## 2 Sizes

cells/diff_ring.spice keeps the single-ended ring's topology (eight pseudo-differential stages, starved keeper latches, the crossover that closes the loop, the start kick) and changes these sizes.

| Device | Single-ended ring | Resized ring | Reason |
|---|---|---|---|
| xPW, xNW (switching) | 8 um, 4 um at 0.13 um | 4 um, 2 um at 0.13 um | half the gate load on each phase; their compression cancels between the rings |
| xMC (control master) | 6 um by 0.26 um with 150 Ohm of degeneration | 6 fingers of 0.3 um by 0.26 um, no degeneration | gm/ID 14 at the 10 uA centre; the degeneration offset the single ring's compression, which now cancels |
| xNC (control starving) | 6.4 um, 1.07x the master | 8 fingers of 0.3 um by 0.26 um, 1.33x the master | |
| xNF (floor starving) | 4.88 um, 9.75x the floor master | 8 fingers of 0.15 um by 0.26 um, 1.6x the master of 0.75 um | floor near 12% of the centre |
| xCC (PMOS copy diode) | 6 um at 48 uA, 667 Ohm of degeneration | 4 fingers of 0.4 um by 0.26 um at 8 uA | the copy no longer needs four times the control current |
| xPS (PMOS starving) | 5.56 um | 8 fingers of 0.4 um by 0.26 um | twice the copy diode |
| xDC | none in the cell | cap_cmim 45 um by 45 um, 3 pF | each ring's own decoupling |
| wiring | in the extraction | 2 fF on each phase | estimated, until the ring is drawn in stage 5 |

## 3 Delay table

doc/sizing/diff_ring_delay.csv (python/liaripple/delay_table.py, `make tables`) gives the stage delay, the frequency and the ring's supply current against the control current at each corner, with 1.1 uA of floor current and one minimum inverter on each phase beside the cell's own wire loads.

| Control current (uA) | 2.5 | 5 | 7.5 | 10 | 12.5 | 15 | 20 |
|---|---|---|---|---|---|---|---|
| tt: frequency (MHz), ring current (uA) | 27.9, 19.4 | 44.3, 29.7 | 60.0, 39.2 | 75.2, 48.3 | 90.1, 56.9 | 104.6, 65.2 | 132.4, 81.1 |
| slow: frequency (MHz), ring current (uA) | 26.3, 14.1 | 41.4, 22.0 | 55.7, 29.4 | 69.4, 36.5 | 82.6, 43.3 | 95.4, 50.0 | 119.9, 62.9 |
| fast: frequency (MHz), ring current (uA) | 27.5, 26.0 | 43.3, 39.1 | 58.4, 51.0 | 73.2, 62.3 | 87.8, 73.0 | 102.2, 83.4 | 130.6, 103.2 |

Near the 10 uA centre the ring tunes by about 5.9 MHz per uA at tt (5.3 at slow, 5.8 at fast), and 10 uA gives 75 MHz (6.0 steps a clock) at tt and 69 MHz at slow. The slope sets the pair's signal current: 0.10 uA/mV a ring gives about 0.6 MHz/mV, 0.05 counts/mV a ring. The ring's current at the centre, 48 uA at tt, is half of its budget of 95 uA.

## 4 In the converter

In the revision's sndr bench (`make differential`, part all, schematic) each ring drew 48.7 uA at tt, 36.3 uA at slow and 63.6 uA at fast, against the 95 uA of the budget, and ran at a mean of 6.1, 5.5 and 6.0 steps a clock (77, 69 and 76 MHz).
