# Ring load capacitance

## 1 What failed

The first cut loaded every phase with one cap_cmim unit of the smallest allowed size (7 um by 7 um, 73.5 fF) so that the stage delay would rest on a linear, well-matched capacitor. In a scratch run at tt with ideal currents into ictl and ifloor, the ring reached only 65 MHz at 4.2 uA of control current while drawing 152 uA, and 80 MHz would have needed about 185 uA against the ring's budget of 150 uA.

## 2 Cause

A starved stage needs C of about I t_d / (vdda / 2). With 73.5 fF plus about 8 fF of wiring and gates, the 781 ps stage delay needs about 60 uA of starving current in each of the sixteen inverters, and the ring then draws about twice that from vdda.

## 3 Fix

The capacitors were removed. The load is now the gate capacitance of the next stage's switching devices (NMOS 4 um, PMOS 8 um, both at 0.13 um), which are large next to the starving current, so the drive margin improves together with the load. At tt the ring now runs at 80.8 MHz with 80 uA (tuning bench, schematic, `signoff sim signoff/liaripple.toml tuning --corner tt`). Tests with doubled switching devices halved the tuning curvature of the ring but would need about 150 uA at 80 MHz.
