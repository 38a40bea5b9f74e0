# Differential pair and its bias: sizing

## 1 Design

The pair (xPA, xPB, 60 um by 1 um) is split into two tail halves (xTA, xTB, 30 uA each), and its degeneration xRS sits between the two sources. No DC flows in xRS, so the tails keep their headroom at the slow corner. Each drain feeds its own summing node (suma, sumb), which a common-gate PMOS (xCA, xCB) holds one Vsg above vcas and passes to its ring's control master. A replica half (xPR with its tail xTR, gate at vb) drives the NMOS diode xND, and the sinks xNA and xNB mirror it at each summing node. Each half's DC current is therefore removed at its own summing node, and each ring's control current is the centre current from diff_bias plus the half's signal current. The replica tail has one finger more than a half, and that 1 uA leaves nr through xCV to set vcas, so xND carries exactly one half's current. xCV runs at the density of xCA at the centre current, so both summing nodes settle at nr and each sink sees its diode's drain voltage.

diff_bias takes the 10 uA reference into a cascoded NMOS diode and feeds two PMOS diodes: vtail (5 uA), whose gate the tails and the replica tail share, and pc (10 uA), which gives the centre currents (18 units of 0.5 uA) and the floor currents. xNV sinks the cascode bias (1 uA) from vcas.

Noise that reaches both halves alike cancels in the code, and .noise gives no part of the code's noise to the divider, the reference, the two PMOS diodes, the replica or the sink diode.

## 2 Choice of the tail current

The signal current per ring is fixed at 0.085 uA per mV of differential input, so the tail current trades the centre's accuracy and noise against linearity and the spread of the gain. The table compares three tails, each with the other devices scaled to its current and xRS set for 0.085 uA/mV at tt (scratch benches with the resized ring's diff_ring_bias as each ring's load, mismatch over 40 seeds at tt).

| Tail half | Pair, tails and replica | Gain per ring, slow / tt / fast | Ring k3/k1 at tt | ictl at +80 mV, slow | Noise, 0.1-5 MHz, tt | Half minus sink, sigma |
|---|---|---|---|---|---|---|
| 20 uA | 61 uA | 0.0885 / 0.0849 / 0.0805 uA/mV | -3.0 /V^2 | 1.95 uA | 52.8 uV | 0.082 uA |
| 30 uA | 91 uA | 0.0848 / 0.0848 / 0.0839 uA/mV | -1.7 /V^2 | 2.22 uA | 57.8 uV | 0.097 uA |
| 40 uA | 121 uA | 0.0835 / 0.0850 / 0.0857 uA/mV | -1.5 /V^2 | 2.26 uA | 63.1 uV | 0.118 uA |

30 uA is used. At 20 uA the pair's own 1/gm is about two thirds of the degeneration, and the gain rises by 4% at slow, where the least advance at +80 mV has the smallest margin. At 30 uA the gain holds within 1.1% over the corners, and the error between each half and its sink stays near 1% of the centre (sigma). That error grows with the tail current at fixed device areas, so a tail of 95 uA, as in the plan, would put it near 3.4% of the centre.

## 3 Sizes

The table gives the devices that set the figures.

| Device | Size | Current at tt | Role |
|---|---|---|---|
| xTA, xTB | 60 um / 4 um, 30 fingers | 29.8 uA | tail halves, 1 uA a finger |
| xTR | 62 um / 4 um, 31 fingers | 30.8 uA | replica tail |
| xPA, xPB, xPR | 60 um / 1 um (xPR 62 um) | 29.8 uA | pair and replica half, bodies on vdda |
| xRS | rppd 2 um / 45 um | no DC | 5.9 kOhm between the sources |
| xND, xNA, xNB | 72 um / 4 um | 29.8 uA | sink diode and sinks |
| xRD, xRA, xRB | rppd 2 um / 63 um | 29.8 uA | 0.24 V of degeneration |
| xCA, xCB | 18 um / 0.26 um, 9 fingers | 9.1 uA | common gate |
| xCV | 2 um / 0.26 um | 0.99 uA | cascode bias diode |
| xPC | 20 units of 1 um / 2 um | 10 uA | centre and floor diode |
| xPCA, xPCB | 18 units of 1 um / 2 um | 9.1 uA | centre currents |
| xPFA, xPFB | 2.2 um / 2 um | 1.1 uA | floor currents |
| xNV | 2.1 um / 4 um | 0.99 uA | cascode bias sink |

The tails and sinks are 4 um long for matching. At a tail of 20 uA, doubling both lengths and widths cut the sigma of the half minus its sink from 0.12 to 0.08 uA. The pair's gate area (60 um2) keeps the gain from rail to gate at 0.976 to 0.984 at 1 MHz, above 0.96. The centre and floor mirror runs at l = 2 um on a 10 uA diode, so that pc settles before en rises (section 6). At l = 4 um its noise was 24.3 uV against 28.3 uV now. The bodies of the pair stay on vdda. Tied to their sources, the sources sat 65 mV lower and the pair's drain margin fell to 12 to 22 mV at zero input.

## 4 Results

The figures below come from DC operating points and sweeps with the gates driven about vb, both ripple_input instances in place, and each ring's load its diff_ring_bias (control master 1.75 um by 0.26 um, floor master 0.8 um by 0.26 um). The table gives the branch currents at zero input.

| Current (uA) | tt | slow | fast |
|---|---|---|---|
| tail half, each half | 29.81 | 29.42 | 30.14 |
| replica tail | 30.80 | 30.41 | 31.15 |
| each sink | 29.83 | 29.46 | 30.14 |
| centre source | 9.07 | 8.94 | 9.19 |
| ictla, ictlb | 9.05 | 8.90 | 9.20 |
| ictl minus centre source | -0.02 | -0.04 | +0.01 |
| floor | 1.11 | 1.10 | 1.11 |
| diff_transconductor supply | 90.4 | 89.3 | 91.4 |
| diff_bias supply, without iref | 35.4 | 35.0 | 35.7 |

The saturation margins (Vds minus Vdsat) are given in the table below, at zero input and, after the slash, the worst over plus and minus 80 mV.

| Margin (mV) | tt | slow | fast |
|---|---|---|---|
| tail half | 186 / 167 | 118 / 97 | 272 / 255 |
| pair | 86 / 28 | 62 / 7 | 98 / 36 |
| sink | 191 / 133 | 289 / 241 | 78 / 12 |
| common gate | 33 / 15 | 60 / 42 | 3 / -16 |
| centre source | 460 / 430 | 338 / 312 | 588 / 553 |
| summing node (V) | 0.576 | 0.664 | 0.479 |
| pair sources (V) | 0.807 | 0.846 | 0.751 |

The summing node moves by up to -68 and +35 mV over the range, because the common gate's Vsg follows the logarithm of its current. The sink's output current moves with it by up to -0.23 and +0.10 uA (fast), mostly in even order, which cancels in the code. The static curves are given in the table below (fit over plus and minus 80 mV, k1 per mV of differential input).

| Figure | tt | slow | fast |
|---|---|---|---|
| k1 per ring (uA/mV) | 0.0848 | 0.0848 | 0.0839 |
| k2/k1 per ring (1/V) | -/+0.073 | -/+0.047 | -/+0.113 |
| k3/k1 per ring and of the difference (1/V^2) | -1.7 | -1.8 | -2.1 |
| ictl at -80 mV and +80 mV (uA) | 15.81, 2.38 | 15.63, 2.22 | 15.88, 2.65 |
| ictl shift at common mode of -80 mV and +80 mV (uA) | -0.01, -0.12 | -0.02, -0.26 | -0.01, -0.07 |
| common-mode against differential gain of ictla - ictlb under mismatch, median and worst (dB) | -51, -38 | -51, -35 | -71, -49 |
| k2/k1 of ictla - ictlb under mismatch, worst (1/V) | 0.008 | 0.010 | 0.010 |

The input-referred noise over 0.1 to 5 MHz (.noise with the sparse solver, rail against a quiet gnd input, output the difference of the two rings' starving currents) is given in the table below.

| Noise | tt | slow | fast |
|---|---|---|---|
| total (uV rms) | 57.8 | 53.6 | 62.8 |
| density at 0.1, 1 and 5 MHz (nV/rtHz) | 40, 28, 27 | 35, 26, 25 | 48, 30, 29 |
| pair, xRS, tails (uV rms) | 23.7, 24.3, 25.9 | 19.8, 22.4, 26.5 | 28.0, 26.2, 25.2 |
| sinks, centre sources, floor sources (uV rms) | 21.5, 28.3, 14.9 | 18.7, 26.8, 14.1 | 24.5, 30.0, 15.9 |

An rppd of 11.4 kOhm alone gave 13.75 nV/rtHz, its 4kTR. The floor sources are weighted 2.0/1.37 against ictl, the ratio of the ring's floor and control starving devices.

Over 40 mismatch seeds at each corner, each ring's centre has a sigma of 1.5%, 1.7% and 1.3% at tt, slow and fast, and the half minus its sink stays within 3.6%, 3.9% and 3.1% of the centre in the worst seed.

After a 20 ns supply ramp with en rising 30 ns later, both rings (diff_ring, phase buffers as load) oscillate at full swing from 33 to 40 ns after the ramp at tt, 38 to 46 ns at slow and 32 to 37 ns at fast (phases 0 and 5 of each ring).

## 5 Trimming

The centre current is set by the unit count of xPCA and xPCB (0.5 uA a unit, 1 um by 2 um). The floor current is set by the width of xPFA and xPFB (0.5 uA per um at l = 2 um). The signal current per ring is set by the length of xRS, as given in the table below at tt (slow and fast stay within 2% of tt).

| xRS length | 40 um | 45 um | 50 um |
|---|---|---|---|
| k1 per ring | 0.0908 uA/mV | 0.0849 uA/mV | 0.0797 uA/mV |

The figures of sections 2 to 4 are those of the first cut (xRS 45 um, 18 centre units). On the resized ring (diff_ring, about 5.9 MHz per uA of control current near its centre and 75 MHz at 10 uA at tt, doc/sizing/diff_ring_delay.csv) 0.085 uA/mV gave less than the design point of DR21, g = 0.06 counts/mV a ring at a centre near 6.4 steps. The cell now has xRS at 32 um, about 0.10 uA/mV into each ring at tt, and 20 centre units, 10 uA a ring; the revision's benches (`make differential`, doc/differential.rst) give the figures of this trim.

A different tail current needs the finger count of xTA and xTB (1 uA a finger), one finger more in xTR and xPR, the sinks' width in proportion, the length of xRD, xRA and xRB in inverse proportion, and xRS set again.

## 6 Design failures

The tail diode was first drawn on an internal node instead of the vtail port, which left the tails at 0.17 uA. The diode now sits on vtail.

With uncascoded NMOS feeds the tail and centre currents ran 5% high at slow, 11% at tt and 16% at fast, because the feeds' drains sat up to 0.5 V above the reference diode's. The centre's spread between slow and fast was then a ratio of 1.10. Cascoded feeds bring it to 1.03.

In the first cut the bodies of the pair were tied to their sources and the sink diode carried 0.28 V of degeneration. The pair's drains sat 0.11 V below its sources, its output conductance reached 50 uS, and the gain fell 18% below the value that xRS and 1/gm gave. The bodies now sit on vdda, which lifts the sources by 65 mV, and the degeneration is 0.24 V.

The cascode bias leaves nr, so it must equal one tail finger. With xNV at two 1 um fingers it carried 0.94 uA against a tail finger of 0.99 uA, because its drain sits at vcas, and the sinks took 0.05 uA more than the halves. xNV is now 5% wider.

With the centre and floor mirror at l = 4 um on a 5 uA diode, pc took about 150 ns after the ramp to come down from vdda, and the control and floor currents reached 90% of their final values at 156 and 173 ns. The rings then started 66 to 84 ns after the ramp at tt, against a limit of 100 ns. At l = 2 um on a 10 uA diode both currents reach 90% at 67 ns.

Mismatch seeds given as rndseed in .spiceinit were ignored, and two runs of one seed differed. The scratch decks give the seed with .options seed=N.

## 7 Open points

The common gate has no margin at fast (3 mV at zero input), and the pair has 7 mV at slow at -80 mV. Both follow the control master's voltage (0.32 V at fast, 0.54 V at slow at 15.6 uA) and vb, neither of which these cells set. A wider control master in the resized ring, or a lower vb, would widen both.

After power-up the tails follow vtail, which settles in about a microsecond, while the sinks follow the replica through nr, whose time constant is estimated at 60 ns. Both control currents then overshoot together, to 13.4 uA at tt and 15.4 uA at slow near 250 ns after the ramp, and are within 5% of their final values after 660 ns. The overshoot is common to the two rings. A faster vtail made it larger (16.4 uA at tt). A low-pass of about 60 ns on the tail halves' gates, matching nr, is the likely fix and is untested.
