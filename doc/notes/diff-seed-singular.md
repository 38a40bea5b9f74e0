# Singular matrix in the revision's sndr deck: one mismatch seed and the speed-lever runs

## 1 What failed

In the first `make differential` run (commit c3c8e98) the sndr bench's run of mismatch seed 2 at tt finished its transient, but its log held "Warning: singular matrix: check nodes xdut.vdda_xbank_a and v.xdut.vm_xbank_a#branch", so the run's check of the log refused it and the seed gave no figure. The other seven runs of the bench showed no such line.

The three speed-lever runs of the same `make differential` run (the same deck with `.options method=trap klu` and a 50 ps bound on the step) finished their transients, and each log began with a singular matrix at an internal node of a device in ring b's stage 6 (for example "check node n.xdut.xring_b.xs6.xa.xnf.nsg13_lv_nmos#NOI" at tt), before the gmin stepping that then completed. They were refused for the same reason and gave no figure.

## 2 Cause

The line comes from the operating point of the transient: ngspice tries a direct Newton solution first and then dynamic gmin stepping. In seed 2 one step of that sequence met a singular matrix at the supply node of bank a behind its 0 V meter, and the stepping then completed. The same deck cut to a 1 ns transient repeated the line; with `.options noopiter`, which starts the operating point with gmin stepping, the line was gone and the stepping completed (both runs in a scratch copy of the seed's folder, 1 ns each).

A log that shows a singular matrix stays refused, as in every bench of the product, since a failed operating point would leave the latches metastable.

## 3 Fix

benches/differential/sndr.sp sets `.options noopiter`, which also skips the direct Newton pass in which KLU met the singular matrix of the lever runs. The speed-lever records were rerun with it as the part levers, and the sndr bench was rerun at tt and in the five seeds with it, as the part seeds of `make differential` (doc/differential.rst), which also shows whether the option moves the tt record.
