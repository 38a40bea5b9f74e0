# Ring tuning curvature

## 1 Design

The tuning curve f = f0 + k1 v + k2 v^2 + k3 v^3 of the chain from vg - vb to the ring frequency has two second-order terms of opposite sign. The starved ring compresses, because the switching point of each inverter moves up with the starving current and the inverters add a delay of their own. The transconductor and the ictl node expand in the current direction, through the PMOS law of the main device and through the output conductance at ictl working against the logarithmic voltage of the weak-inversion master. At tt the two nearly cancel.

## 2 Results

The table gives the chain's figures from the tuning bench (schematic, sampler bank as load, `signoff sim signoff/liaripple.toml tuning --corner CORNER`). The limit is |k2/k1| below 0.13 per volt, for HD2 at or below -54 dBc at 30 mV.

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
