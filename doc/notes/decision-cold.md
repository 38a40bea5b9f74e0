# Sampler decision time in the cold

## 1 What failed

At the slow corner's own temperature (ss, 1.14 V, -40 C) the sampler bank decides in 1.476 ns at 1 mV of overdrive (rising q; 1.364 ns falling), against the 1.2 ns that the specification sets at the slow corner at 105 C, where the same bench gives 0.975 ns. The row holds at 105 C alone, and the logic registers ph 2.5 ns after the sampling edge, so the code is still right in the cold (doc/crossings.rst, `make crossings`).

## 2 Attempts

Each attempt changed a copy of cells/sampler.spice and ran the decision bench at the slow corner at -40 C and at 105 C (`signoff sim` on a scratch configuration with `--at temp=-40` and `--at temp=105`, schematic with wire loads). The table gives decision_ns, the slower of the two polarities.

| Attempt | Change | -40 C (ns) | 105 C (ns) |
|---|---|---|---|
| 0 | none (present sizing) | 1.476 | 0.975 |
| 1 | SR latch's series pull-ups xm17, xm18, xm21, xm22 at 2 um | 1.494 | 0.987 |
| 2 | output inverters xm11 to xm14 at twice the width | 1.761 | 1.085 |
| 3 | attempts 1 and 2, and the set and reset devices at 2 um | 1.726 | 1.070 |
| 4 | StrongARM latch pairs xm3 to xm6 at 1.2 um | 1.603 | 1.030 |
| 5 | output inverters xm11 to xm14 at half the width | 1.426 | 0.974 |
| 6 | tail switch xm0 at 4 um | 1.486 | 0.982 |

## 3 Result

The output stage and the SR latch are not what limits the cold decision: larger devices there load the StrongARM's outputs and slow it, and halving the output inverters (attempt 5) gains only 0.05 ns. The regeneration of the StrongARM itself sets the time in the cold, and a larger latch or tail did not shorten it. The remaining lever is the input pair, whose size sets the kick into the minimum phase buffers and so the SNDR (the note on the sampler's buffer kickback), and which the typical SNDR's margin of 0.12 dB leaves no room to change without a new run of every conversion row. No attempt is taken into the cell. The best figure is 1.426 ns (attempt 5), and the case stays listed in signoff/pending as decision_cold.
