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

The drive stays as it is, one minimum inverter on each ring phase, and the sampler no longer disturbs it. Three changes were made in the sampler.

| Device | Change | Reason |
|---|---|---|
| xm25 | new 0.3 um PMOS from vdda to the tail, gate on clk | holds the tail at vdda in precharge |
| xm23, xm24 | new 2 um NMOS on each input, drain and source on clk | cancel the channel charge of the input pair |
| xm1, xm2 | input pair 2 um (ng = 2) instead of 4 um | halves the kick and the load on the buffered phase |

The floating tail was the cause of the slow recovery. In precharge the pair's drains sit at vdda, so the pair charges its tail through subthreshold current towards the gate voltage. In a scratch variant with the 4 um pair, the tail reached about 0.3 V within 0.5 ns and was still rising at 0.39 V when the second edge came (0.55 V at the operating point). The charge that the tail step pulls through the gates therefore depended on the time since the last decision, and the creep itself pulled on the buffered phases for tens of ns. With xm25 the tail is at vdda before every evaluation, so the pair's source and drain both fall from vdda to ground when the tail switch closes. xm23 and xm24 are copies of the input devices whose drain and source rise from ground to vdda on the same edge. The channel that forms in the pair is the channel that vanishes in the copy, so the two charges track over corners and common mode, and on the falling edge both go back. The copies inject their charge on the clock edge, while the pair's drains fall only during integration, so the buffered phases now rise from 0.57 V to 0.82 V 0.2 ns after the edge and are back at the crossing after 0.45 ns, instead of falling to 0.32 V. The higher gate voltage speeds the integration. The differential stays between 0.9 and 1.2 mV until the pair regenerates, apart from a dip to 0.5 mV for about 50 ps at 0.3 ns (the bench below at the slow corner at 105 C).

The minimum buffer settles a step at its input with a time constant of about 4 ns into 10 fF at ss and 105 C (a scratch deck of one buffer), which makes about 350 kOhm. Every femtofarad on the buffered phase therefore lengthens the settling of the bench's flipped overdrive. With the 4 um pair and 4 um copies the buffered phases settled with a time constant of about 10 ns and the overdrive at the measured edge was 0.83 mV, outside the bench's 10%. The 2 um pair and copies bring the time constant to about 6 ns and the overdrive to 0.96 mV.

Scratch variants of the bench at the slow corner at 105 C compared the candidates below. Each ran the bench deck with the bank or the sampler changed, in build/scratch.

| Variant | Overdrive at the measured edge | Rising q | Falling q |
|---|---|---|---|
| second inverter 1/2 um after each buffer, 4 um pair | 0.56 mV | 1.199 ns | 1.087 ns |
| second inverter 2/4 um, 4 um pair | 0.11 mV | 1.144 ns | 1.031 ns |
| second inverter 0.5/1 um, 4 um pair | 0.90 mV | 1.618 ns | 1.505 ns |
| second inverter 1/2 um, 2 um pair | 0.57 mV | 1.205 ns | 1.092 ns |
| second inverter 0.5/1 um, 4 um copies, 4 um pair, tail precharged | 0.81 mV | 1.027 ns | 0.914 ns |
| 4 um copies, 4 um pair, tail floating | 0.81 mV | 0.872 ns | 0.760 ns |
| 4 um copies, 4 um pair, tail precharged | 0.83 mV | 0.953 ns | 0.840 ns |
| 3 um copies, 3 um pair, tail precharged | 0.90 mV | 0.950 ns | 0.837 ns |
| 2 um copies, 2 um pair, tail precharged (adopted) | 0.96 mV | 0.978 ns | 0.865 ns |

The variants with a second inverter drive the samplers without inversion, with inp and inn swapped, and their search of the buffer input levels adds a third sweep of 50 nV steps over 100 uV, because the chain's gain is about 330. Decision times whose overdrive falls outside 10% of 1 mV were taken from the same records with the overdrive check left out, so they only rank the variants.

A second inverter moves the problem instead of solving it. Its Miller capacitance loads the minimum buffer, so the chain settles more slowly than the single buffer, and an inverter at its switching point still restores a kick only through its output conductance. Neutralisation capacitors across the pair would cancel only the differential part, and the common-mode drop was the larger effect.

The buffer's settling is still open at the slow corner at -40 C, which carries no row. There the bench's flipped overdrive reaches only 0.64 mV at the measured edge, and the bench stops.

The decision figures of the adopted sampler are in the note "Sampler and sampler bank", section 3.
