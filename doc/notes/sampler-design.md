# Sampler and sampler bank

## 1 Design

Each sampler is a StrongARM comparator that evaluates while clk is high and precharges while it is low. Its outputs drive two equal inverters, which set and reset a NOR SR latch, so q holds the decision for the whole period. q is high when inp is above inn.

The input pair is NMOS (2 um, ng = 2). The ring phases cross near vdda/2, so at the slow supply of 1.14 V the pair runs at about 0.52 V of gate-source voltage once the tail drop is taken off. There the gm/ID tables give the NMOS 2 times the PMOS current per width and 2.4 times its fT at ss and -40 C, and 1.5 times the current at ss and 105 C. The NMOS pair is still in moderate inversion at -40 C (gm/ID of 26), so the cold corner works, only more slowly. Evaluation on clk high with an NMOS tail also needs no inverted clock.

The inputs are driven by minimum inverters of about 350 kOhm at their switching point, so the sampler must not move its own input. The tail is held at vdda in precharge (xm25), and each input carries a copy of the input device with drain and source on clk (xm23, xm24). When clk rises, the channel that forms in the pair vanishes in the copy, and when it falls the reverse happens, so the charge drawn from the buffered phase cancels at every corner. The note "Sampler decision with the bank's own phase buffers" gives the failure that led to this.

The StrongARM outputs see only the two inverters (the note "Sampler memory from the SR latch" gives the reason). The NOR latch has strong set and reset devices and minimum feedback devices, because the feedback only has to hold the state between decisions.

The bank contains sixteen phase buffers, the clock tree, sixteen samplers, the output loads and 9.6 pF of cap_cmim decoupling. Every ring phase drives one minimum inverter (0.15 um NMOS, 0.3 um PMOS) and nothing else, so sampler kickback and the 200 MHz supply current stay off the ring nodes and every phase carries the same load. The buffers invert, so sampler k takes the buffered p[k+8] on inp and the buffered p[k] on inn, and ph[k] is high while p[k] is high. Every buffered phase drives two sampler inputs, one inp and one inn.

## 2 Ports and loads

The bank has the following ports.

| Port | Direction | Description |
|---|---|---|
| p0 to p15 | input | ring phases, one minimum inverter each |
| clk | input | 200 MHz clock, sampling on the rising edge |
| ph0 to ph15 | output | latched decisions (the SR latch's q), full swing on vdda |
| vdda, vssa | supply | analog supply and ground |

The estimated wire loads (cparasitic) are listed below.

| Net | Load |
|---|---|
| bank clk input | 2 fF |
| clock tree, first stage output | 2 fF |
| clock spine to the 16 samplers | 25 fF |
| each buffered phase | 2 fF |
| each ph output and each qb | 4 fF (wire and next-stage input) |

The clock tree is two inverters (2/4 um, then 10/20 um). The decision testbench instantiates the same subcircuit (sampler_clock) with sixteen sampler loads, so its clock edge is the bank's own.

## 3 Decision time

The decision testbench simulates the whole bank: its sixteen phase buffers, its clock tree (sampler_clock), its sixteen samplers, output loads and decoupling, on a supply through 0.5 Ohm and a clock through 50 Ohm. Phases p0 and p8 are driven through 23 kOhm, the ring phase's source resistance at the crossing, from levels that the deck takes from the buffers' own DC transfer, so that the buffered phases sit 0.5 mV above and below vdda/2. Samplers 0 and 8 share those two buffered phases with inp and inn swapped, so one edge decides a rising q on ph0 and a falling q on ph8. The other phases sit at the rails through the same resistance. The first rising edge (1 ns) decides at the opposite overdrive and sets the SR latches away from their metastable point (the design review, DR8). The input flips while clk is low, and the second edge (26 ns) is measured from the bank's clk pin at 50% to q at 50%. The measurement fails when the input pair does not see the opposite and then the measured overdrive at the two edges (within 10% of 1 mV, within 5% of the supply from vdda/2), when q does not start within 10% of the opposite rail, does not cross, or does not stay.

The figures below were made by `signoff sim signoff/liaripple.toml decision --corner CORNER --out build/...` with `--at` as listed, on the schematic with wire loads, at commit 29380de. The specification's limit is 1.2 ns at the slow corner at 105 C.

| Corner | Temperature, supply | Rising q | Falling q | decision_ns |
|---|---|---|---|---|
| slow, `--at temp=105` (the row) | 105 C, 1.14 V | 0.978 ns | 0.865 ns | 0.978 |
| slow, `--at temp=-40` | -40 C, 1.14 V | (1.531 ns) | (1.418 ns) | none, 0.64 mV at the pair |
| tt, `--at temp=27` | 27 C, 1.20 V | 0.653 ns | 0.576 ns | 0.653 |
| tt (the row's 105 C) | 105 C, 1.20 V | 0.613 ns | 0.535 ns | 0.613 |
| fast | 105 C, 1.26 V | 0.430 ns | 0.374 ns | 0.430 |

Each run took between 1.4 and 1.8 minutes of wall time on one thread, with the machine shared. The bench shares one supply among the bank and does not print the current of a sampler.

At the slow corner at -40 C, which carries no row, the bench stops because the input pair sees only 0.64 mV at the measured edge. The minimum phase buffer settles so slowly in the cold that the flipped overdrive has not arrived 21 ns after the flip (it was still rising by 0.03 mV per ns). The figures in parentheses are read from the same record with the overdrive check left out, so they are decision times at 0.64 mV. They stay about 1 ns ahead of the falling edge at which the logic registers ph, but the 1.5 ns that the timing budget of the architecture (section 4.5) assumes for the settled outputs is not shown at that corner.

Rising q is the slower polarity, because it passes the inverter, the set device on qb and then the series PMOS of the NOR.

## 4 Regeneration

The regeneration time constant was taken from the slope of decision time against the logarithm of the overdrive, with variants of the decision testbench at 10 uV, 100 uV, 1 mV and 10 mV of differential overdrive run in a scratch folder outside the sign-off configuration. At ss, 1.14 V and 105 C the decision time grows by 0.195 ns per decade below 100 uV (tau of 85 ps), and at tt by 0.135 ns per decade (tau of 59 ps). At the slow corner an input of 1 mV times exp(-(2.2 - 1.06) / 0.085), about 2 nV, is therefore still resolved 2.2 ns after the edge. These figures belong to the previous sampler (4 um input pair, floating tail) on the previous bench, and were not repeated for the present one.

## 5 Current of the bank

A scratch testbench outside the sign-off configuration drove the bank's sixteen phases from pulse sources at 80 MHz with 300 ps edges through 1 kOhm, and clocked it at 200 MHz. The mean vdda current over eight clocks was 185 uA at tt (27 C, 1.20 V) and 204 uA at the fast corner (105 C, 1.26 V), against a budget of 350 uA at tt. Every decision in that run was a thermometer code with eight ones and ph[k] high while p[k] was high. That run used the previous sampler. The same testbench, rebuilt in build/scratch with the present sampler and the previous one, averaged over ten clocks (four ring periods, 12.5 ns to 62.5 ns) at tt (27 C, 1.20 V), gave 202.4 uA against 185.2 uA, so the tail precharge and the kick copies add about 17 uA. Its decisions were not checked, and the fast corner was not repeated.

The bank's current on the ring, as the converter runs it, is part of the sndr testbench's power figure. With the present sampler, `signoff sim signoff/liaripple.toml sndr --corner tt --samples 0 --out build/sndr_tt` (schematic, 37 minutes of wall time on one thread with the machine shared) gave 0.947 mW, 44.7 dB, 0.0719 counts/mV and no rejected word. No run of the previous sampler at the same commit was made, so that figure is not split into the sampler's share and that of the other blocks.
