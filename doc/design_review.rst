==============================
liaripple design review record
==============================

1 Result
========

The plan was reviewed before any design work by reviewers who had no part in it and got only the requirements and
the plan. Eight faults were shown (DR1 to DR8), each with a failing case, and the plan was fixed as the table below
states. A second review by reading gave DR9 to DR11, which a separate reading of the plan and the specification also
reported. DR12 and DR13 were found by reading and simulating the first landed circuit, and a review of the amended
plan gave DR14 to DR18. No requirement was eased. The table gives, for each fault, the failing case, its severity, the fix, and the test or run
that covers it now. A fault whose cover is not built yet says so and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The ring is one even loop of 16 inverters. From an initial condition on one node it settles with both outputs
       of every stage equal, and nothing moves when the condition is released. Every conversion row fails.
     - high
     - While en is low a small NMOS holds one output of stage 1 at vssa and a small PMOS holds the other at vdda.
       Benches that start from an operating point set both outputs of stage 1 apart. Keepers are starved from the
       control current at a fixed ratio.
     - startup bench (row ring_startup): a symmetric ramp with no initial condition in three orders, and a start
       with every stage latched. The ring_startup bench of the drawn ring alone (signoff/ring.toml), with the start
       kick drawn beside stage 1. The sndr measurement fails unless all 16 bits toggled before the record.
   * - DR2
     - A rail that rises with or before vdda leaves vg 0.85 to 1.15 V above vb for 8 to 23 us, so the subtraction
       mirror pulls ictl to ground and the ring stops for tens of microseconds.
     - high
     - A transmission gate across R_b is closed while en is low, so vg settles to vb in about 10 ns. A floor current
       of 25% of the centre current through separate starving devices keeps the ring running under any overload.
     - startup bench in the orders vdda first, rail first and together, with en low during the ramp (row
       ring_startup). The tuning bench's overload point at vg - vb = +0.3 V must advance 1 step or more.
   * - DR3
     - A plain 256-point FFT of the differenced code adds the fractional phase left at the record's ends to every
       bin and reads 2.5 dB low. One noise-free record is one draw, spread about 2 dB by the start state. A tone at
       2.34 MHz leaks -41.7 dBc into the band.
     - high
     - SNDR is measured on the unwrapped phase: a line, the tone and its harmonics are fitted, only the line is
       subtracted, and the circular first difference is transformed. The tone is exactly 2.34375 MHz. The gain
       target is 0.10 counts/mV and the budget is held on the lowest tenth of start states.
     - unit tests of the measurement on ideal closed-form quantiser records (tests/test_sndr.py), and the sndr
       bench (rows sndr_typical, sndr_corners, sndr_mismatch).
   * - DR4
     - Two noise-free 256-clock records of the same design differ by more than 2 dB in about half of all start
       states, so model agreement within 2 dB passes by chance.
     - high
     - The model starts from the transistor record's own state (ring phase at the first recorded clock, mean
       advance, gain at the tone) and takes its other parameters from the block benches at the same corner.
     - model bench (row model_agreement) at every corner: the replay takes the record's start phase, mean advance,
       slow drift of the advance and gain, and the bench prints the model's own gain from the block decks and its
       SNDR over 32 start phases. tests/test_model.py replays a record of the model itself with its own blocks
       (0 dB) and doubles the curvature (HD2 6.02 dB higher).
   * - DR5
     - At 15 minutes an SNDR run, the sign-off run's critical path is four SNDR runs and the whole run reaches the
       CI limit.
     - high
     - The SNDR deck is budgeted at 10 minutes on one thread at the slow corner. Faults aim at short benches.
     - the SNDR deck's run time and the whole CI time, written in the README at every landing. In the CI run of
       commit 4d546b9 an SNDR run on the extracted core took 25 to 39 minutes of wall time with eight sharing 8
       cores, over the budget; signoff/pending lists it.
   * - DR6
     - rhigh falls to 0.833 of its 27 C value at 105 C on top of its bcs spread, so 0.8 MOhm with 14.7 pF puts the
       high-pass corner at 24 kHz at the fast corner.
     - medium
     - R_b is 1.05 MOhm of rhigh with 14.7 pF of cmim.
     - input bench, .ac of the input network loaded by the transconductor, whose output the ring's masters take (row input_highpass).
   * - DR7
     - The slow-corner gain used the bcs resistors, but the locked slow corner is wcs, which leaves 24% of margin.
     - medium
     - The typical gain target is 0.10 counts/mV.
     - the gain row at every corner.
   * - DR8
     - With clk low at the operating point the SR latch has three DC solutions, and a symmetric start converges to
       q = qb. The worst-polarity figure is then not a decision time.
     - medium
     - The decision bench clocks twice: the first decision, at the opposite overdrive, sets the latch, the input
       flips during precharge, and the second rising edge is measured. q must start within 10% of the opposite
       rail, and a missing crossing fails.
     - decision bench on the whole sampler bank with its own phase buffers, clock tree and decoupling on a supply
       through 0.5 Ohm (row decision_time). Its measurement checks the 1 mV overdrive at both edges and fails on a
       record with no crossing (tests/test_decision.py).
   * - DR9
     - Keepers starved from the control current alone lose it when a rail step lets the transconductor take all of
       ictl for microseconds. The ring then runs as a plain even loop of sixteen inverters, and mismatch can make its
       two edges meet and cancel, leaving it in the static state of DR1 until en is cycled.
     - high
     - The keepers are starved from both the control and the floor currents at a fixed ratio (1/8 of one inverter's
       starving devices).
     - make target ``overload``, outside CI: the ring with mismatch (5 seeds) held at zero control current for
       20 us must still oscillate at full swing. Its results are in the README.
   * - DR10
     - AC coupling removes the ripple's mean, so 80 mVpp of one-sided ripple (50 ns dips every 1 us) moves the gate
       from +4 mV to -76 mV. The first cut reached 18.4 steps a clock at -80 mV at the fast corner, above the clock,
       and unwrapping read the deepest droop as a rise.
     - high
     - The range is plus and minus 80 mV about the mean, and the gain and centre are budgeted for it.
     - tuning bench, driven from the rail through the input network, stepping 0, plus and minus 20, 40 and 80 mV and
       an overload point on each side (rows ring_steps_low and ring_steps_high at every corner).
   * - DR11
     - The model replays the transistor record's gain, so a slip that halves the block-derived gain would leave the
       two SNDR figures in agreement and the row met with the wrong gain only printed.
     - high
     - sndr.sndr_error_db adds the magnitude in dB of the block-derived gain against the recorded gain.
     - sndr bench (row model_agreement): at each corner it runs the block decks beside its SNDR deck, replays its
       own record in the model with those parameters, and prints gain_error_db beside the replay. The planted
       fault model_fit_gain halves the block-derived gain and is caught by the block-gain test of
       tests/test_model.py on a closed-form tuning record (the sndr bench runs the transistor SNDR deck at every
       corner, so the fault is aimed at the shorter test).
   * - DR12
     - The main device's and the subtraction mirror's drains sat on ictl, the control master's diode node. At the
       fast corner the mirror lost its headroom, the offset reached 18.6 uA and k2/k1 -2.4 per volt, so the sndr
       bench gave 28.8 dB there. Typical passed on a balance of two terms that follow different corners.
     - high
     - The currents meet at a summing node held at the mirror's diode voltage by a common-gate device and a replica
       diode, so the offset is below 2% of the centre current. The ring's own compression (a fixed part of its
       period) is offset by degenerating the control master, which tracks it over the corners.
     - tuning bench (k2/k1 printed at every corner), rows sndr_corners and sndr_mismatch.
   * - DR13
     - Decoding and unwrapping in the half cycle after the falling-edge register had -1.45 ns of slack at the slow
       library before wiring.
     - high
     - The word is registered on the falling edge and again on the rising edge with no logic between, decoding has
       a full cycle and unwrapping one more.
     - tests/test_logic.py checks the synthesised netlist for a logic-free half-cycle path. The flow bench (rows
       flow_setup, flow_hold, flow_derate, flow_routing) routes the logic with the kit's stock flow and times it at
       the kit's slow and fast libraries with a 5% derate: the half-cycle path from word to held has 1.99 ns of
       setup slack at the slow library (flow/run.sh, doc/notes/logic-flow.md).
   * - DR14
     - The centre and gain both scale with the ring's capacitance and swing, so a centre spread of 1.41 between slow
       and fast left no window between the slow corner's gain row and the fast corner's 15 steps.
     - high
     - The ratio of gain to centre is set by rppd and the reference, and the centre's spread is held within 1.3.
     - tuning bench, which prints the centre, the gain and their ratio at every corner, and rows gain,
       ring_steps_low and ring_steps_high.
   * - DR15
     - A least-squares replay of the record's state has an error of about 0.04 step, which still moves a 256-clock
       SNDR by more than 2 dB in a quarter of start states.
     - high
     - The replayed state is the centre of the set of states that reproduce every recorded sample, a linear
       programme over the quantisation intervals.
     - model bench (row model_agreement), which prints the largest violation (replay_margin_steps, negative when
       no state reproduces every sample) and the samples that the replay misses. tests/test_model.py replays ideal
       quantiser records from four start phases and reproduces every sample with 0 dB of SNDR difference.
   * - DR16
     - If a rejected word leaves the stored position at p[n-1], the next difference is twice the advance and the
       unwrapped phase is shifted for good (24 dB instead of 48.5 dB on an ideal quantiser).
     - high
     - A rejected word repeats the previous advance and moves the stored position on by it, modulo 16. The logic
       flags the word as rejected.
     - the self-checking bench around the model (tests/logic/logic_bench.sv, row logic_bench) checks the phase and
       the code after every rejected word against a reference written from the architecture, and the sndr
       measurement prints rejected_words for its window. The bench fails on a decoder that accepts any word with an
       edge, a majority term on the wrong neighbour and the advance's direction swapped (tests/test_logic_bench.py).
   * - DR17
     - Decoding in the half cycle left about 0.085 ns for wiring and skew after the 5% derate, and the kit's library
       has no negative-edge flip-flop.
     - medium
     - The word is registered again on the rising edge with no logic between the two registers.
     - as DR13.
   * - DR18
     - The SNDR deck took 919 s on CI's ngspice against its 10 minute budget, and the whole CI took 37 minutes
       against the 30 minute aim.
     - medium
     - Benches share no results, the time is measured and recorded, faults aim at short benches, and the whole CI
       is held under 60 minutes.
     - the CI time and the SNDR deck's time recorded in the README at every landing: 2612 s for the whole of
       .ci/run on a clean clone of commit 4d546b9, and 3712 s for commit ad13fca with the model bench's three SNDR
       decks, over the bound by 112 s (signoff/pending, sndr_runtime). Since then the sndr bench makes the model
       comparison from its own record, so the model bench runs no SNDR deck; the block decks run beside the SNDR
       deck, and the planted model fault runs a short test instead of the bench.

2 Review of the revision
========================

The signed-off single-ended converter was reviewed against the specification (CI run of commit ad13fca and a supply
split of its SNDR deck at tt), which gave DR19 and DR20. The revision of architecture section 9, a second matched
ring for differential rail-to-ground sensing, was then reviewed by reading and by computation on ideal quantisers,
which gave DR21 to DR24. No requirement was eased. The table below gives each fault in the same form as section 1.
Stage 4 of the delivery runs the revision beside the product outside CI (``make differential``, recorded in
doc/differential.rst), and stage 6 moves its rows into CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR19
     - The single-ended converter meets sndr_typical by 0.12 dB (43.12 dB on the extracted core), while the model
       of the same design spreads from 43.6 to 47.4 dB over start phases. The shaped quantisation noise, capped by
       the range near -48.6 dBc, and HD2 of the control chain (-46 to -47 dBc) are of the same size, so any change
       that moves the start phase can fail the row.
     - high
     - The revision: a differential pair drives a second, matched ring with the opposite signal current, and the
       code is the difference of the two rings' codes, so every even-order term cancels to the match of the halves
       and the signal doubles.
     - stage 4: ``make differential``, every row's bench on the revision at tt, slow, fast and five mismatch seeds
       (doc/differential.rst): every row of the specification met on the schematic, SNDR 50.95 dB at tt, 45.55 at
       slow, 49.32 at fast and 43.10 to 50.91 dB in the seeds. Stage 6: the same rows in CI.
   * - DR20
     - The model bench ran its own copy of the SNDR deck at every corner beside the sndr bench's runs, and the
       sign-off starts benches in the order of the locked rows, so the model's decks waited for the second wave and
       the whole CI took 3712 s.
     - medium
     - The sndr bench makes the model's comparison from its own record, with the block decks beside the SNDR deck,
       and model_agreement's figure is sndr.sndr_error_db. The model bench keeps its block decks and the model.
     - the sndr bench in signoff/liaripple.toml (row model_agreement) and the whole CI time recorded in the README.
   * - DR21
     - A ring at half of today's current fed today's signal current would double m = g/c, sit on its floor at
       +80 mV and ask for 16 to 17 steps at -80 mV.
     - high
     - Each ring's signal current is m times its own starving current per mV. The design point is g = 0.06
       counts/mV per ring at a centre of 6.4 steps (m = 0.0094 per mV).
     - the revision's tuning bench, which prints c, g and m for each ring and the advance over plus and minus
       80 mV differential and common mode at every corner (rows ring_steps_low and ring_steps_high of
       benches/differential.toml): at tt each ring sits at 6.12 steps with g = 0.050 counts/mV and m = 0.0082 per
       mV, and advances 2.03 to 9.82 steps, and 1.71 to 8.85 at slow (doc/differential-tuning.rst).
   * - DR22
     - Today's transconductor (374 uA) or today's rings (2 x 181 uA) beside the other blocks overrun 1.2 mW.
     - high
     - The pair and its replica fit in 200 uA, each ring is resized to about half of today's current, and the
       budgets add up to 1.01 mW at typical.
     - the revision's sndr bench (row power), which prints each block's current at every corner from one supply
       meter per block: 0.763 mW at tt, with 91 uA in the pair, 38 uA in the bias, 49 uA in each ring and 200 uA
       in each bank (doc/differential.rst).
   * - DR23
     - A 256-clock record cannot show HD2 at -60 dBc, because its own quantisation puts about -53 dBc into bin 6,
       and HD3 of the test tone falls in bin 9, outside the band.
     - medium
     - HD2 is held through the code's tuning curve, |k2/k1| at most 0.067 per volt, and its dynamic part is read
       from the two rings' unquantised phases in the SNDR record. Bins 6 and 9 of the code are printed only.
     - the revision's tuning bench (code_k2_over_k1) and sndr bench (phase_hd2_dbc, from interpolated crossing
       times of one phase of each ring), at every corner; tests/test_differential.py checks the phase HD2 on
       closed-form rings. The code's k2/k1 is +0.127 per volt at tt, +0.272 at slow and +0.078 at fast, over the
       0.067 of the target, which stands in signoff/pending (differential_k2_target).
   * - DR24
     - Two independent rings carry twice one ring's spurs (-53.8 dBc), and the spread over start states does not
       narrow with two rings, so the draft's budget at G = 0.11 counts/mV left 45.7 dB at typical and 43.7 dB at
       slow on the lowest tenth.
     - medium
     - The design gain is 0.12 counts/mV, and the slow corner's margin at +80 mV falls to about 0.6 step, which the
       tuning bench must confirm.
     - the revision's sndr bench at every corner and seed against the targets of 46 dB at tt and 44 dB elsewhere,
       and the tuning bench's margin_low_steps (doc/differential.rst). The gain reached 0.097 counts/mV at tt, not
       0.12, and seed 3 gave 43.10 dB, where the two rings differ by 13% in gain (signoff/pending,
       differential_gain_target and differential_sndr_mismatch_target; doc/notes/diff-ring-match.md).
