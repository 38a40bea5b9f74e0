# First run of the crossings

## 1 What failed

The first run of `make crossings` (on the working tree that became commit a49c66f, before the crossings configuration took the drawn core; its output is not kept) simulated every block from its schematic. At every crossing the ring's tuning bench gave a centre of about 11.6 steps and 19 to 22 steps a clock at -80 mV, above the specification's 15. The noise bench found no operating point at ss with bcs passives at -40 C until a node shunt of 10 GOhm was added to its deck. At that crossing the decision bench's flipped overdrive needed longer than the 21 ns that the bench gave it to settle, and with 46 ns the sampler decided in 1.455 ns, against 0.44 to 0.98 ns at the other crossings.

## 2 Cause

The ring's schematic carries no wire loads, and the converter's rows run the drawn and extracted ring, whose wiring adds 17 to 20 fF a phase. The schematic ring is therefore about 1.5 times faster than the ring that is built, and the tuning figures of that run describe no circuit of the product. The noise deck's operating point failed again at the slow corner once the ring in it was drawn, and the shunt then stalled the run; the note on the noise bench with the drawn ring gives what was found and the fix, which loads ictl with the ring's masters alone and needs no shunt. The minimum phase buffer settles the flipped overdrive with a time constant of about 12 ns at ss and -40 C, so the 21 ns between the flip and the second edge left the overdrive short. The cold decision time itself is the sampler's: its latch is slower at -40 C than at 105 C at the same process corner, and the specification sets its 1.2 ns at the slow corner at 105 C.

## 3 Fix

benches/crossings.toml takes the ring and the transconductor from their drawing, as the converter's configuration does, and `make crossings` draws the core first. The noise deck loads ictl with the ring's masters alone. The decision bench's second edge is at 51 ns, 46 ns after the flip, which holds the overdrive within its 10% at every corner and crossing. The cold decision time stands in signoff/pending (decision_cold): the code is still right there, because the word is registered 2.5 ns after the sampling edge, but the sampler is not resized for the cold corner. In the second run of `make crossings`, on the drawn core, the input bench found no operating point at ff, 1.26 V, -40 C and at ss, 1.14 V, -40 C with bcs passives, with the drawn ring held in its deck; the input deck now loads ictl with the ring's masters too, and its five runs were made again by the same make rule after that change. That run is recorded in doc/crossings.rst. Its one new miss, the range at the fast, cold crossing, has its own note.
