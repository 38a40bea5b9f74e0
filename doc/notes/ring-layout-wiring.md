# Wiring load of the drawn ring

## 1 What failed

The schematic carried 2 fF of estimated wire load on each phase. The first drawing of the ring, extracted by `signoff extract signoff/ring.toml ring`, put 17.9 to 32.0 fF of wiring on the sixteen phases (sum of every extracted capacitor on the net). The two outputs of a stage were coupled by 4.9 fF, and the ab input nets were coupled to vp and ifloor by 1.8 fF and 1.7 fF. The start kick's branches added about 10 fF to p0 and p8, and the closing crossover left p15 at 22.7 fF and p7 at 17.9 fF.

## 2 Cause

Each stage is routed in four channels, one on each side of its NMOS and PMOS rows, with one Metal2 lane for each net and Metal3 columns between channels. The outputs have lanes in all four channels, because the keepers take both outputs on gates and drains, and o and ob ran in neighbouring lanes. The start kick sat in the bias block left of the array, about 40 um of wire away from S1. Inside a stage the a input is wired next to its inverter and the ab input crosses the stage, so the crossover, which connects o to ab and ob to a, summed the two long and the two short halves.

## 3 Fix

The table below gives the extracted phase loads of the first drawing and of the changes that followed, each from `signoff extract signoff/ring.toml ring` on the drawing named. The o and ob column holds every phase but p0, p8, p15 and p7, the turn from S4 to S5 included.

| Drawing | o and ob phases | p0, p8 | p15, p7 |
|---|---|---|---|
| first | 18.2 to 21.8 fF | 29.2, 32.0 fF | 22.7, 17.9 fF |
| lanes ordered, kick in the channel, complementary lanes equal | 23.1 to 23.5 fF | 25.1, 25.6 fF | 25.9, 21.4 fF |
| switching devices of both inverters side by side | 17.6 to 18.5 fF | 19.6, 20.0 fF | 19.8, 16.4 fF |
| starving devices 1.5 times wider, control master degenerated | 19.9 to 21.0 fF | 21.9, 22.6 fF | 22.2, 18.9 fF |
| devices flush with their source/drain channel (present) | 17.4 to 18.4 fF | 19.4, 20.2 fF | 19.7, 16.5 fF |

The lanes are ordered so that o and ob, and each inverter's input and output, never run side by side, and supply lanes lie between the phases and the bias lanes. The start kick is drawn in the channel between the two rows next to S1's outputs. The lanes of a and ab, and of o and ob, are made equal in length, so that the crossover sees about the load of the other stage-to-stage connections. Equal lanes first cost about 4.5 fF on every phase, because the a input was lengthened to match ab, which crossed the stage. The switching devices of both inverters now stand side by side next to the inputs, with the keepers next to the outputs, so that both inputs are short and both outputs cross the stage once.

The wider starving devices (6.4 um NMOS and 5.56 um PMOS in one finger) made both rows taller. The short switching devices and keepers sat at the gate side of the row, so their drain stubs on Metal1 rose past the starving devices to the source/drain channel, and the outputs gained about 2.5 fF. Every device of the stage is now placed with its source/drain contacts level with those of the tallest device of its row. The outputs' stubs are short, and the gate stubs of the inputs and the keepers grow by less than the outputs' stubs lose.

## 4 Resized ring

The ring's schematic was resized for the drawn wiring: the starving devices, the keeper head and tail, the masters and the PMOS copy are 1.5 times wider, the copy's degeneration resistor is shorter (l of 2.57 um), and the control master has its own rppd degeneration (w of 4 um, l of 2.3 um) to vssa. The drawing matches it in LVS and is clean in the kit's DRC deck (`signoff run signoff/ring.toml --only drc,lvs`). The table below compares the drawing before and after the resize.

| Figure | drawing before the resize | present drawing |
|---|---|---|
| ring.area_um2 | 5980.6 | 7052.6 |
| bounding box | 88.8 um x 67.4 um | 93.6 um x 75.4 um |
| ring.wiring_fF, every net | 522.6 | 535.0 |
| wiring per phase | 16.4 to 20.0 fF | 16.5 to 20.2 fF |
| stage-to-stage wire | 15.12 um | 15.12 um |

The area and ring.wiring_fF come from `signoff run signoff/ring.toml --only lvs,pex`. The figures before the resize were taken in a copy of commit 5691dab with the ring schematic of commit f7fdf60's parent, which the drawing matched. There the lvs check itself failed, because that schematic still held estimated wire loads. ring.wiring_fF also holds the supply, bias and inner nets of the taller stages, so it grows while the phases' load does not.

The start-up bench feeds the ring the bias tree's nominal currents, 24 units of 1 uA into ictl and one into ifloor. The table below gives the start-up row and the ring's frequency on the extracted present drawing (`signoff sim signoff/ring.toml ring_startup --corner CORNER`). The frequency is that of p0 over its rising edges once every phase swings fully, as the start-up measurement prints it.

| Corner | startup_ns | frequency |
|---|---|---|
| tt | 37.4 | 96.3 MHz |
| slow | 39.1 | 89.2 MHz |
| fast | 36.9 | 91.5 MHz |

The schematic alone, with no wire load, runs at 147.1 MHz at tt (`signoff sim signoff/ring.toml ring_startup --corner tt --schematic`, startup_ns of 35.0).

## 5 Open points

The extracted ring runs at 96.3 MHz at tt on the bench's 24 uA, 10% above the 87.5 MHz centre of the plan. With the starving devices wider but not yet flush (19.9 to 21.0 fF on the phases) it ran at 93.0 MHz on the same bench and corner. The centre therefore needs another look on the tuning bench with the present drawing.

Before the resize, on the tuning bench at tt with the drawn ring (`signoff sim signoff/liaripple.toml tuning --corner tt`), the full-scale points spanned 3.23 to 9.03 steps per clock (f0 76.6 MHz, k1 0.918 GHz/V, k2/k1 +0.024 per volt), against 4.49 to 12.61 steps on the schematic in the sign-off run of commit c54f982. The overload point ran on the floor current alone near 17 MHz (rising edges of p0 after 120 ns), so its 360 ns record held only three rising edges of p0 after settling, and the measurement refused it. That point needs a longer record before the ring_steps rows can be judged on the drawn ring. The tuning bench has not been run on the present drawing.
