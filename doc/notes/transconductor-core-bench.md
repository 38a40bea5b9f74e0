# Range row of the drawn transconductor

## 1 What failed

signoff/transconductor.toml ran the converter's tuning bench, which also holds the input network, the bias tree and the sampler bank. Those blocks have no layout, and a configuration of kind analog measures no row whose bench holds an undrawn block, so ring_steps_high stayed open there (CI run of commit 9f71918), with the converter's own rows standing in.

## 2 Cause

The configuration's bench was the wrong one for a configuration of drawn cells: it asked for the whole control path where the row is about the drawn transconductor driving the drawn ring.

## 3 Fix

benches/tuning_core.sp holds the drawn transconductor and the drawn ring alone. The gate follows the rail's staircase one to one about vb = vdda/4, the bias tree's outputs are ideal sources at 1.1 uA a unit (the tree's current at the fast corner, 9.6% above nominal), and each phase drives a phase buffer. Its staircase and measurement are the converter's tuning bench's. A first cut at the nominal 1 uA a unit gave a centre of 6.80 steps at the fast corner against the converter bench's 7.71, because the tree's mirrors give more than nominal there. At 1.1 uA a unit `signoff sim signoff/transconductor.toml tuning --corner fast` gave a centre of 7.42 steps, at most 13.31 steps and 0.0760 counts/mV on the extracted netlists, within 0.3 step of the converter's bench (13.46 at most in the CI run of commit 9f71918).
