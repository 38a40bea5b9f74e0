# Sampler decision with the bank's own phase buffers

## 1 What failed

With the sampler driven from the bank's own phase buffers, the decision bench finds no decision at 1 mV at the slow corner at 105 C (`signoff sim signoff/liaripple.toml decision --corner slow --at temp=105 --out build/dec_new`, schematic with wire loads). The bench runs the whole bank on a supply through 0.5 Ohm, with its clock tree, sixteen samplers, output loads and decoupling, and holds phases p0 and p8 at the crossing so that their buffers put 1 mV of overdrive on samplers 0 and 8. The first decision, from the SR latches' metastable point, came out against its overdrive, so q of the measured polarity already sat at the measured rail, and the measurement stopped with "q is 1.140 V at the measured edge, not within 0.114 V of vssa". The bench that it replaces drove the input pair through 15 kOhm from ideal sources and gave 1.064 ns.

## 2 Cause

A minimum inverter held at its switching point restores its output only through its output conductance. When the StrongARM evaluates, the input pair's gate-source capacitance pulls both buffered phases down from 0.57 V to about 0.32 V within 0.3 ns, so the input pair runs near its threshold during integration. The kick also takes the differential from 1 mV to 0.23 to 0.28 mV, and it recovers only over the rest of the evaluation. When clk falls, the buffered phases overshoot to about 0.62 V and return to the crossing with a time constant of about 5 ns, so at the 200 MHz clock the flipped overdrive had not arrived at the second edge (-0.63 mV instead of +1 mV). The bench therefore clocks at 1 ns and 26 ns, and checks the overdrive at both edges (within 10% of 1 mV at vdda/2).

Two scratch variants of the bench, run with a copy of the configuration in build/scratch, separate the two effects at the same corner.

| Variant | First edge | Second edge |
|---|---|---|
| the bench, latches metastable at the start | -1 mV, ph0 rose (wrong) | +1 mV, ph0 stayed high |
| overdrive order swapped | +1 mV, ph0 fell (wrong) | -1 mV, ph0 stayed low |
| latches of samplers 0 and 8 preset by .ic (ph0 low, ph8 high) | -1 mV, ph0 stayed low | +1 mV, ph0 stayed low (missed) |

With the differential cut to about 0.25 mV and the pair near threshold, the sampler keeps its previous state at 1 mV, and from the metastable start it resolves against the input. Both are a memory larger than the overdrive that remains after the kick.

## 3 Fix

Not made here, because the sampler and the bank are being redesigned. The buffered phase needs a lower impedance at the crossing, or the input pair less charge per edge. Candidates, none of them simulated yet:

- A second, larger inverter after each minimum phase buffer (for example wn = 0.6 um, wp = 1.2 um), which keeps the ring's load and cuts the impedance on the sampler side by about four. The buffers then no longer invert, so inp and inn swap in the bank.
- A smaller input pair (for example 2 um in place of 4 um), which halves the kick, at the price of offset and speed.
- Cross-coupled neutralisation capacitors from each buffered phase to the other side's drain, which cancel the differential part of the kick but not the common-mode drop.

The decision row stays failing until one of them is in the bank, and the bench keeps the real buffer drive.
