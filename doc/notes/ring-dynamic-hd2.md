# Dynamic HD2 of the control mirror

## 1 What failed

With the first sizing the whole converter gave an SNDR of 29.5 dB at tt, set by HD2 alone (-29.5 dBc at bin 6), although the static tuning curve (k2/k1 = -0.19 per volt) predicts HD2 near -51 dBc (sndr bench, schematic, `signoff sim signoff/liaripple.toml sndr --corner tt --samples 0`).

## 2 Cause

The signal current reaches the starving devices through two diode nodes, ictl (the control master) and vp (the PMOS copy). Each node has a time constant C/gm, and gm follows the current through the master, which the signal modulates by about 55% at 30 mV. The lag of the starving current, tau(I) dI/dt, then carries a second harmonic of about w tau0 m / 2, in quadrature with the static curvature, so the two cannot cancel.

A scratch bench (transconductor, bias tree, ring bias and eight stages with their outputs held at mid-supply, vg driven at 30 mV) compared the second harmonic of one NMOS and one PMOS starving current at 2.34375 MHz with the same drive at 23.4 kHz. The table gives the part that only appears at the test tone. A small-signal run put 0.89 pF on ictl against 57 uS (15 ns), of which 130 fF was the drain of the NMOS subtraction mirror (80 um by 4 um).

| Sizing | ictl | Dynamic HD2, NMOS path | Dynamic HD2, PMOS path |
|---|---|---|---|
| first cut (starving l = 1 um and 0.5 um, mirror ratio 4.26) | 0.89 pF, 57 uS | -32.3 dBc | -28.5 dBc |
| starving devices and masters at l = 0.26 um, PMOS copy at 4x | 0.40 pF, 80 uS | -37.3 dBc | -36.4 dBc |
| also master at 4x the current, transconductor at 4x, narrower mirror | | -47.7 dBc | -45.7 dBc |

## 3 Fix

The gate capacitance was cut by shortening every starving device, keeper tail and master to 0.26 um at unchanged width, and the current per unit of that capacitance was raised by a mirror ratio near 1. The control master now carries 16 uA from the bias tree (sixteen units instead of four), the PMOS copy runs its diode at four times the control and floor currents, and the transconductor delivers four times the signal current (1.95 kOhm degeneration, main and dummy 128 um by 0.5 um at about 180 uA each). Its subtraction mirror was narrowed to 40 um by 2 um, which halves its drain capacitance on ictl.

After the change the sndr bench gives HD2 of -46.6 dBc and an SNDR of 42.9 dB at tt, with 0.85 mW (schematic, `signoff sim signoff/liaripple.toml sndr --corner tt --samples 0`). The remaining HD2 is now mostly static (k2/k1 = +0.37 per volt on the tuning bench), see the note on the ring's tuning curvature.

## 4 Open points

Shorter starving devices raise the mismatch of the stage delays (about twice the threshold spread of the l = 1 um devices), which the mismatch run must show. A further cut of the lag would need the transconductor's drain capacitance isolated from ictl, because every diode node's time constant falls only with more current per unit of capacitance.
