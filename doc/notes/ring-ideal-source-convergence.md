# Operating point with ideal bias currents

## 1 What failed

Scratch runs of the ring alone at the slow corner, with ideal current sources into ictl and ifloor, stopped with "Timestep too small; initial timepoint: trouble with node ictl" at 3 to 4.2 uA, while the same deck converged at 0 uA and at tt.

## 2 Cause

An ideal current source into an NMOS diode at -40 C leaves the operating-point solver with a node whose only conductance is the weak-inversion diode, and gmin stepping did not find it.

## 3 Fix

Every bench and table feeds the ring through the bias tree from a Norton reference (10 uA in parallel with 100 MOhm), as the IP itself is fed. python/liaripple/delay_table.py sweeps the reference current for the same reason.
