# Wiring load of the drawn ring

## 1 What failed

The schematic carried 2 fF of estimated wire load on each phase. The first drawing of the ring, extracted by `signoff extract signoff/ring.toml ring`, put 17.9 to 32.0 fF of wiring on the sixteen phases (sum of every extracted capacitor on the net). The two outputs of a stage were coupled by 4.9 fF, and the ab input nets were coupled to vp and ifloor by 1.8 fF and 1.7 fF. The start kick's branches added about 10 fF to p0 and p8, and the closing crossover left p15 at 22.7 fF and p7 at 17.9 fF.

## 2 Cause

Each stage is routed in four channels, one on each side of its NMOS and PMOS rows, with one Metal2 lane for each net and Metal3 columns between channels. The outputs have lanes in all four channels, because the keepers take both outputs on gates and drains, and o and ob ran in neighbouring lanes. The start kick sat in the bias block left of the array, about 40 um of wire away from S1. Inside a stage the a input is wired next to its inverter and the ab input crosses the stage, so the crossover, which connects o to ab and ob to a, summed the two long and the two short halves.

## 3 Fix

The table below gives the extracted phase loads of the first drawing and of the two changes that followed.

| Drawing | o and ob phases | p0, p8 | p15, p7 |
|---|---|---|---|
| first | 18.2 to 21.8 fF | 29.2, 32.0 fF | 22.7, 17.9 fF |
| lanes ordered, kick in the channel, complementary lanes equal | 23.1 to 23.5 fF | 25.1, 25.6 fF | 25.9, 21.4 fF |
| switching devices of both inverters side by side (present) | 17.6 to 17.9 fF | 19.6, 20.0 fF | 19.8, 16.4 fF |

The lanes are ordered so that o and ob, and each inverter's input and output, never run side by side, and supply lanes lie between the phases and the bias lanes. The start kick is drawn in the channel between the two rows next to S1's outputs. The lanes of a and ab, and of o and ob, are made equal in length, so that the crossover sees about the load of the other stage-to-stage connections. Equal lanes first cost about 4.5 fF on every phase, because the a input was lengthened to match ab, which crossed the stage. The switching devices of both inverters now stand side by side next to the inputs, with the keepers next to the outputs, so that both inputs are short and both outputs cross the stage once.

## 4 Open points

At the nominal 16 uA and 1 uA the ring alone runs at 87.7 MHz on the schematic, which has no wire load once drawn (`signoff sim signoff/ring.toml ring_startup --corner tt --schematic`), and at 59.1 MHz extracted from the present drawing (`signoff sim signoff/ring.toml ring_startup --corner tt`), both from p0 in the start-up record after 100 ns. The wiring therefore adds about 48% to each phase's load, and the ring's sizing, which assumed 2 fF, no longer gives the 87.5 MHz centre. Either the stage is drawn far more densely (shared diffusion, outputs joined on Metal1 next to the devices) or the ring is sized for about 18 fF of wiring.
