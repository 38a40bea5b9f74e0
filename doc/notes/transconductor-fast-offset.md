# Transconductor offset at the fast corner

## 1 What failed

Lowering the degeneration of the main and dummy devices from 1.95 kOhm to 1.5 kOhm raised the tuning slope at tt from 0.97 to 1.19 GHz/V, but the ring's centre frequency at fast rose from 132 MHz to 162 MHz and the advance at -40 mV reached 15.8 steps a clock, above the limit of 15 (scratch tuning run with the sampler bank as load, fast corner).

## 2 Cause

The transconductor's output at zero input is not zero. The table gives the offset current into ictl from a DC sweep of the transconductor, bias tree and ring bias (scratch bench).

| Sizing | slow | tt | fast |
|---|---|---|---|
| 1.95 kOhm, mirror degeneration 0.1 V | 1.7 uA | 4.9 uA | 17.4 uA |
| 1.5 kOhm, mirror degeneration 0.1 V | 3.1 uA | 7.5 uA | 28.6 uA |
| 1.5 kOhm, mirror degeneration 64 mV | | 5.9 uA | 18.6 uA |

At fast ictl sits near 0.36 V while the dummy's mirror diode is at 0.59 V, so the output device xNM has about 0.24 V across it and carries 6% less than xND. The error scales with the main current and adds to the 16 uA of the bias tree. The same drain dependence sets the curvature of the output current at fast (k2/k1 near -2.7 per volt, against -0.03 per volt for the main device's own current).

## 3 Fix

The mirror's degeneration resistors were halved (276 Ohm, 64 mV at 230 uA), which gives xNM about 40 mV more drain margin. The offset at fast fell to 18.6 uA and the advance at -40 mV to 14.7 steps on the tuning bench (schematic, `signoff sim signoff/liaripple.toml tuning --corner fast --out build/signoff/tuning_fast_e`). The input-referred noise at tt stays at 62 uV (`signoff sim signoff/liaripple.toml noise --corner tt --out build/signoff/noise_e`). A shorter mirror (1 um and 1.5 um at 40 um width) did not help, because its own output conductance rose.

## 4 Open points

The fast corner keeps only 0.34 steps of margin, and its curvature limits the SNDR there. Both need the mirror's drain voltage held independent of ictl, which a cascode cannot do within the 0.36 V that ictl leaves at fast.
