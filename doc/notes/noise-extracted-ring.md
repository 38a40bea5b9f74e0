# Noise bench with the drawn ring

## 1 What failed

In the CI run of commit 9f71918 the noise row gave no value at any corner: ngspice stopped on `unknown subckt: xemaster ... ring_bias` (build/signoff/liaripple/spec/noise/tt/run.log of that run).

## 2 Cause

The noise bench biases one ring stage with its own starving masters, apart from the ring, through the subcircuits ring_stage and ring_bias. Once the ring had its layout key, sign-off simulated the ring from its extracted netlist, which is one flat subcircuit, and the deck no longer received the ring's inner subcircuits.

## 3 Fix

signoff/liaripple.toml lists ring_stage and ring_bias as cells of their own, taken from the ring's schematic, with no layout (the ring is drawn as one flat cell). The stage and its masters are then simulated from the schematic, and the bench's note says so. `signoff sim signoff/liaripple.toml noise --corner tt` on the drawn core then ran and gave 84.7 uV of input noise (schematic stage, extracted transconductor and ring in the other two parts; run in a scratch clone of commit 9ba9320).
