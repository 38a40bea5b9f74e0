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

At the fast corner (ff, 1.26 V, 105 C) the same bench decides, in 1.044 ns for rising q and 0.988 ns for falling q (`signoff sim signoff/liaripple.toml decision --corner fast --out build/dec_fast`), against 0.488 ns on the previous bench. The buffered phases fall from 0.63 V to 0.30 V there as well. Once regeneration starts, the two samplers' kickback drives the two buffered phases apart by tens of millivolts, in the direction of the decision.

A scratch copy of the bank with every phase buffer four times wider (wn = 0.6 um, wp = 1.2 um), run by the same bench at the slow corner at 105 C, decides both polarities, but in 2.505 ns (rising q) and 2.389 ns (falling q). The buffered phases still fall from 0.57 V to 0.39 V. A stronger buffer alone therefore does not meet the limit of 1.2 ns, and it also loads the ring four times more.

## 3 Fix

Not made here, because the sampler and the bank are being redesigned. The common-mode drop of the input pair's gates when the tail turns on must shrink, and the buffered phase needs a lower impedance at the crossing. Candidates, none of them simulated yet except as stated above:

- A smaller input pair (for example 2 um in place of 4 um), which halves the charge that the tail step pulls through the gates, at the price of offset and speed.
- A second, larger inverter after each minimum phase buffer, which keeps the ring's load and lowers the impedance on the sampler side. The buffers then no longer invert, so inp and inn swap in the bank. The scratch run above bounds what the lower impedance gives by itself.
- Cross-coupled neutralisation capacitors from each buffered phase to the other side's drain, which cancel the differential part of the kick but not the common-mode drop.

The decision row stays failing until one of them is in the bank, and the bench keeps the real buffer drive.
