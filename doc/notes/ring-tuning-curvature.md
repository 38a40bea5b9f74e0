# Ring tuning curvature

## 1 Design

The tuning curve f = f0 + k1 v + k2 v^2 + k3 v^3 of the chain from vg - vb to the ring frequency has two second-order terms of opposite sign. The starved ring compresses, because the switching point of each inverter moves up with the starving current and the inverters add a delay of their own. The transconductor and the ictl node expand in the current direction, through the PMOS law of the main device and through the output conductance at ictl working against the logarithmic voltage of the weak-inversion master. At tt the two nearly cancel.

## 2 Results

The table gives the first cut's figures from the tuning bench (schematic, sampler bank as load, `signoff sim signoff/liaripple.toml tuning --corner CORNER`). The limit is |k2/k1| below 0.13 per volt, for HD2 at or below -54 dBc at 30 mV.

| Corner | f0 (MHz) | k1 (GHz/V) | k2/k1 (1/V) | k3/k1 (1/V^2) |
|---|---|---|---|---|
| tt | 80.8 | 1.03 | -0.19 | -9.2 |
| slow | 80.5 | 0.98 | +0.83 | -2.0 |
| fast | 72.1 | 0.87 | -3.40 | -44.9 |

## 3 What failed

The limit is missed at every corner, narrowly at tt and by a wide margin at slow and fast. At slow the ring's compression dominates (weaker switching devices at -40 C). At fast the frequency step from +20 mV to +40 mV is only 11.6 MHz against 18.8 MHz at the other end, because the transconductor's output conductance rises to about 15 uS at 105 C and ictl falls to 0.29 V, so the subtraction mirror loses headroom and the control current stops falling.

## 4 Cause and open fixes

A starving current below 1% of the switching devices' drive cannot be reached in the ring's power budget, so the curve must rely on cancellation, and the cancelling terms follow different corners. The following changes were measured in scratch runs and are not yet in the cells.

- A degeneration resistor of 520 Ohm under the control master makes the mirror expansive and moved k2/k1 at tt by about -0.25 per volt, too much at tt and with the wrong temperature dependence.
- Halving the mirror's degeneration (1.1 kOhm) moved k2/k1 at fast from -3.4 to -2.4 per volt.
- Doubling the switching devices cut the ring's own curvature by a factor of four at equal current.

The likely fix is a control node of lower impedance, so that the transconductor's output conductance no longer matters, together with larger switching devices. Note that k1 is also short of the 1.25 GHz/V target (1.03 at tt), for the same reason.

## 5 Figures after the control-mirror change

The control path was later resized for its dynamic HD2 (starving devices and masters at l = 0.26 um, a control mirror ratio near 1, and a transconductor with four times the signal current, see the note on dynamic HD2 of the control mirror). That moved the static curvature from compressive to expansive, and HD2 at tt is now set by it. The table gives the tuning bench's figures for the new sizing (schematic, sampler bank as load, `signoff sim signoff/liaripple.toml tuning --corner CORNER --out build/signoff/tuning_CORNER`).

| Corner | f0 (MHz) | k1 (GHz/V) | k2/k1 (1/V) | k3/k1 (1/V^2) | Steps over +-40 mV | Steps at +0.3 V |
|---|---|---|---|---|---|---|
| tt | 102.3 | 0.97 | +0.37 | -2.2 | 5.04 to 11.23 | 2.04 |
| slow | 86.5 | 0.84 | +0.66 | +0.1 | 4.15 to 9.56 | 2.37 |
| fast | 131.8 | 0.72 | -1.79 | -3.3 | 8.40 to 13.02 | 2.27 |

At tt the static term alone predicts HD2 of -45 dBc, close to the -46.6 dBc of the sndr bench, so |k2/k1| is again the figure to bring below 0.13 per volt. In a scratch bench the expansion sits in the PMOS copy path (its starving current has a second harmonic of -42 dBc at a quasi-static 30 mV drive, against -56 dBc for the NMOS path), and it did not change when the PMOS starving devices and the copy diode went back to l = 0.5 um. At slow the static term predicts about -40 dBc and at fast about -31 dBc, so the corners' SNDR (not run after this change) will be set by it. At fast the highest advance of 13.0 steps leaves two steps of margin to the limit of 15. The centre frequency of 102 MHz at tt is also above the 80 MHz aim, because the shorter starving devices carry about 15% more current at the same ictl.

## 6 Copy-path compression and the lower degeneration

A DC sweep of the transconductor, bias tree, ring bias and eight held stages (scratch bench, tt) splits the curvature of the chain by node. The table gives k2/k1 of each current against vg - vb for the sizing of section 5. A positive value is compressive here, because every current falls as vg rises.

| Current | k2/k1 (1/V) |
|---|---|
| transconductor output | -0.70 |
| control master | -0.70 |
| NMOS starving current of one inverter | -0.15 |
| PMOS copy (xYC and xYF) | +0.21 |
| PMOS starving current of one inverter | +0.50 |

The PMOS copy xYC has the master's geometry but its drain is at vp, which falls by 1.2 V per volt of input while ictl rises by 1.0 V per volt, so the copy's share of the master current shrinks as the current grows. That compression (+0.9 per volt) is the excess static curvature of the PMOS path. Two attempts to cut the drain effect with a longer copy (0.52 um and 1 um, width set for equal current) made it worse (+1.4 and +1.8 per volt for the PMOS starving current), because a copy of different length no longer tracks the master's gm/ID. A cascode to match the drain voltages does not fit under vp.

The compression is now balanced instead of removed. A 1 kOhm rppd resistor under the copy diode xCC makes the diode need more gate drive as its current rises, which expands the slaves' current and moves the PMOS starving current from +0.50 to -0.35 per volt. The PMOS starving devices were narrowed to 3.7 um (keeper head 0.46 um) to keep the PMOS and NMOS currents equal at 39 uA. On the ring this moved k2/k1 at tt from +0.37 to +0.14 per volt.

The gain was raised by lowering the transconductor's degeneration from 1.95 kOhm to 1.5 kOhm. That alone gave 1.19 GHz/V and k2/k1 of +0.05 per volt at tt, but 15.8 steps a clock at fast, see the note on the transconductor offset at the fast corner. Halving the subtraction mirror's degeneration fixed the fast corner (14.0 steps) but put k2/k1 at tt back to +0.27 per volt, because the mirror's output conductance then adds less expansion. With the degenerated copy diode as well, k2/k1 at tt is +0.004 per volt.

The table gives the tuning bench's figures for this sizing (schematic, sampler bank as load, `signoff sim signoff/liaripple.toml tuning --corner CORNER --out build/signoff/tuning_CORNER_e`).

| Corner | f0 (MHz) | k1 (GHz/V) | k2/k1 (1/V) | k3/k1 (1/V^2) | Steps over +-40 mV | Steps at +0.3 V |
|---|---|---|---|---|---|---|
| tt | 106.9 | 1.29 | +0.004 | -7.8 | 4.49 to 12.62 | 1.89 |
| slow | 88.5 | 1.13 | +0.20 | -6.8 | 3.46 to 10.64 | 2.23 |
| fast | 139.7 | 1.01 | -2.37 | -7.4 | 8.30 to 14.66 | 1.95 |

The sndr bench at tt gives an SNDR of 47.5 dB, HD2 of -49.1 dBc, a gain of 0.0999 counts/mV, 8.6 steps a clock on average and 0.95 mW (schematic, `signoff sim signoff/liaripple.toml sndr --corner tt --samples 0 --out build/signoff/sndr_e`). The static curve predicts HD2 far below -60 dBc, so the remaining -49 dBc is the lag of the diode nodes (see the note on dynamic HD2 of the control mirror), which the degenerated copy diode lengthens slightly. Start-up takes 36.6 ns (`signoff sim signoff/liaripple.toml startup --corner tt --out build/signoff/startup_e`) and the input-referred noise is 62 uV (`signoff sim signoff/liaripple.toml noise --corner tt --out build/signoff/noise_e`), both at tt on the schematic.

The balance holds only near tt. At fast the transconductor's output current has k2/k1 of -2.7 per volt, almost all of it from the subtraction mirror's current following ictl, and at slow the copy compression wins (+0.20 per volt). The fast corner's highest advance leaves 0.34 steps to the limit of 15.

The sndr bench at the other corners gives the figures in the table (schematic, `signoff sim signoff/liaripple.toml sndr --corner CORNER --samples 0 --out build/signoff/sndr_CORNER_e`). The fast corner misses the specification's 38 dB on HD2 alone, as its static k2/k1 of -2.37 per volt predicts (-29 dBc), and it also draws more than 1.2 mW.

| Corner | SNDR (dB) | HD2 (dBc) | Gain (counts/mV) | Mean steps | Power (mW) |
|---|---|---|---|---|---|
| tt | 47.5 | -49.1 | 0.0999 | 8.6 | 0.95 |
| slow | 43.6 | -44.0 | 0.0885 | 7.1 | 0.69 |
| fast | 28.7 | -28.8 | 0.0780 | 11.3 | 1.35 |
