# Noise bench with the drawn ring

## 1 What failed

In the CI run of commit 9f71918 the noise row gave no value at any corner: ngspice stopped on `unknown subckt: xemaster ... ring_bias` (build/signoff/liaripple/spec/noise/tt/run.log of that run).

## 2 Cause

The noise bench biases one ring stage with its own starving masters, apart from the ring, through the subcircuits ring_stage and ring_bias. Once the ring had its layout key, sign-off simulated the ring from its extracted netlist, which is one flat subcircuit, and the deck no longer received the ring's inner subcircuits.

## 3 Fix

signoff/liaripple.toml lists ring_stage and ring_bias as cells of their own, taken from the ring's schematic, with no layout (the ring is drawn as one flat cell). The stage and its masters are then simulated from the schematic, and the bench's note says so. `signoff sim signoff/liaripple.toml noise --corner tt` on the drawn core then ran and gave 84.7 uV of input noise (schematic stage, extracted transconductor and ring in the other two parts; run in a scratch clone of commit 9ba9320).

## 4 What failed next

At the slow corner the noise deck's operating point was not found once the ring in it was the drawn one, extracted and held by its enable: gmin stepping, source stepping and the transient operating point all failed, with every node NaN (`signoff sim signoff/liaripple.toml noise --corner slow`, 4 minutes to fail). A shunt of 10 GOhm on every node (`.options rshunt=1e10`) let the operating point converge at the crossing of ss with bcs passives, but in the CI run of commit a49c66f the slow-corner noise run then outlasted its 20-minute time-out, and the converter's sign-off failed on it.

## 5 Fix

The ring takes none of ictl's current at the operating point: only its control and copy masters do. The two parts of the deck that refer the input network and the transconductor to ictl now load ictl with the masters alone (ring_bias, from the ring's schematic), not with the whole held ring, and the node shunt is gone. `signoff sim signoff/liaripple.toml noise --corner slow` then ran in 4 s and gave 83.0 uV of input noise (input network 15.6, transconductor 64.1, ring stage 50.5 uV; extracted transconductor, schematic masters and stage).
