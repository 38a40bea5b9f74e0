==============================
liaripple design review record
==============================

1 Result
========

The plan was reviewed before any design work by reviewers who had no part in it and got only the requirements and
the plan. Eight faults were shown, each with a failing case, and the plan was fixed as the table below states. No
requirement was eased. The table gives, for each fault, the failing case, its severity, the fix, and the test or run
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
       with every stage latched. The sndr measurement fails unless all 16 bits toggled before the record.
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
     - not built yet: the model bench (row model_agreement) stands in signoff/pending.
   * - DR5
     - At 15 minutes an SNDR run, the sign-off run's critical path is four SNDR runs and the whole run reaches the
       CI limit.
     - high
     - The SNDR deck is budgeted at 10 minutes on one thread at the slow corner. Faults aim at short benches.
     - the SNDR deck's run time at the slow corner (919 s on one thread in the CI run, with the stock ngspice build
       that CI uses, which misses the budget and is listed in signoff/pending) and the whole CI time, both written in
       the README.
   * - DR6
     - rhigh falls to 0.833 of its 27 C value at 105 C on top of its bcs spread, so 0.8 MOhm with 14.7 pF puts the
       high-pass corner at 24 kHz at the fast corner.
     - medium
     - R_b is 1.05 MOhm of rhigh with 14.7 pF of cmim.
     - input bench, .ac of the input network loaded by the transconductor and the held ring (row input_highpass).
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
     - decision bench (row decision_time) and tests/test_decision.py, which holds a record with no crossing.
