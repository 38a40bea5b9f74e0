# Range at the fast, cold crossing

## 1 What failed

In the run of `make crossings` recorded in doc/crossings.rst (drawn and extracted ring and transconductor), the tuning bench at ff, 1.26 V, -40 C with bcs passives gave 15.09 steps a clock at -80 mV, over the 15 steps that ring_steps_high allows. Its centre was 7.80 steps and its gain 0.0895 counts/mV. The specification's row binds at its slow, typical and fast corners, where the same bench gives at most 13.90 steps; the crossing is a case of the project's own.

## 2 Cause

The centre hardly moves between the crossings (6.75 to 7.96 steps), but the ratio of gain to centre, m = G / c, does: 0.0078 per mV at ss, 1.14 V, 105 C with wcs passives and 0.0115 per mV at this crossing, a ratio of 1.47. The architecture (section 4.1) takes m as set by the degeneration and the reference alone. Between the crossings, rppd's bcs against wcs spread gives a factor of 1.16 (ff at 105 C: 0.0101 per mV with bcs at 1.14 V, 0.0087 with wcs at 1.26 V), and the cold a factor of 1.14 (ff with bcs: 0.0115 at -40 C and 1.26 V, 0.0101 at 105 C and 1.14 V), of which rppd's temperature coefficient gives only 1.025. The rest is the PMOS pair's own transconductance, which rises in the cold, because the degeneration is not strong enough for the pair's current to follow 1 / R alone. At the fast, cold crossing the centre is at its highest and m at its highest together, which is where the architecture expects ring_steps_high to bind.

## 3 Fix

Not made. The advance at -80 mV is 15.09 steps, under 16, so the unwrapping still reads every advance right there; the specification's 1 to 15 steps is not met. Lowering the gain by the 1% to 2% that the crossing needs would cost the typical SNDR 0.1 to 0.2 dB, and sndr_typical has 0.12 dB of margin on the extracted core, so the fix has to take m's temperature spread out rather than scale the gain: stronger degeneration of the pair, or a reference current that tracks the pair's transconductance in the cold. The case stands in signoff/pending (crossing_steps_high_cold).

## 4 Attempts

Three changes of the transconductor were run on copies of its schematic, with the drawn ring, on the tuning bench at this crossing and at tt (`signoff sim` on scratch configurations, stock ngspice). The table gives the largest advance at the crossing, and the gain and the ratio of gain to centre at both.

| Attempt | Change | Steps at -80 mV, fast cold | Gain at tt (counts/mV) | m at fast cold / m at tt |
|---|---|---|---|---|
| 0 | none (schematic transconductor) | 15.10 | 0.0739 | 0.01147 / 0.00956 (1.20) |
| 1 | degeneration 15% longer (rppd 7.8 um) | 14.38 | 0.0659 | 0.01028 / 0.00855 (1.20) |
| 2 | main and dummy pair twice as wide | 15.11 | 0.0779 | 0.01201 / 0.01006 (1.19) |
| 3 | attempts 1 and 2 together | 14.56 | 0.0695 | 0.01075 / 0.00899 (1.20) |

No attempt moves the ratio of m between the crossing and tt: a stronger degeneration and a wider pair each scale the gain at both alike. Attempts 1 and 3 bring the crossing under 15 steps, but only by cutting the typical gain by 11% and 6%, which would lower the typical SNDR by about 1.0 and 0.5 dB against its margin of 0.12 dB. None is taken, and the best figure that keeps the typical gain is that of the present design, 15.09 steps.
