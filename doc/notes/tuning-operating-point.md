# Tuning deck's operating point at the slow corner

## 1 What failed

With the drawn ring the tuning deck's operating point at the slow corner failed after dynamic gmin, true gmin and source stepping, and ngspice gave NaN on every node (`signoff sim signoff/liaripple.toml tuning --corner slow --out build/tune_d_slow`, commit 3c246f5). A shunt of 1 TOhm on every node and a gmin of 1e-12 let that deck converge, but in the CI run of commit 9f71918 the same deck with the drawn transconductor as well failed again at slow (signoff/transconductor.toml).

## 2 Cause

Not found. Every corner but slow converged, and the deck differs from the sndr deck, which converges at slow, in starting with en low, the settle divider on and the ring held by its start kick. The failure appeared after changes of a few percent in the bias currents, so the operating point sits near the edge of what the Newton iteration finds from its start.

## 3 Fix

The deck shunts every node to ground through 10 GOhm (120 pA at the supply, against microamperes in every branch), with ngspice's default gmin. The operating point of the failing slow deck then converged, and so did those of tt and fast with the same option, at the same voltages as before (v(ictl) of 0.465 V at slow). The whole tuning run at slow with this option is `signoff sim signoff/liaripple.toml tuning --corner slow --out build/tune_e_slow` (commit 5787664). It converged and gave 2.91 to 12.47 steps, 0.0616 counts/mV and k2/k1 of +0.05 per volt on the drawn ring and the drawn transconductor.
