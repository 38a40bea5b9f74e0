* ==============================================================================
* bias_tree.spice : reference mirrors for the ring currents
* ==============================================================================

.subckt bias_tree iref isum vcas ictl ifloor vdda vssa

* reference diode and PMOS feed, 10 uA to 5 uA
xNR iref iref vssa vssa sg13_lv_nmos w=4u  l=2u ng=2   $ 2.5 uA/um
xNP pd   iref vssa vssa sg13_lv_nmos w=2u  l=2u ng=1   $ half the reference

* PMOS diode and outputs, 1 uA a unit
xPR pd     pd vdda vdda sg13_lv_pmos w=10u l=2u ng=5   $ five units
xPC isum   pd vdda vdda sg13_lv_pmos w=44u l=2u ng=22  $ centre current, 22 units, 7.6 steps at tt on the drawn ring
xPF ifloor pd vdda vdda sg13_lv_pmos w=2u  l=2u ng=1   $ floor current, one unit, scaled 9.75x in the ring
xPW wd     pd vdda vdda sg13_lv_pmos w=4u  l=2u ng=2   $ two units for the cascode bias sink

* ------------------------------------------------------------------------------
* Bleed through the common-gate device
* ------------------------------------------------------------------------------

* 40 uA enter isum and leave ictl, so the summing node's common-gate device
* carries three times the ring's control current. Its source impedance, and
* the lag that the summing node's capacitance adds, follow 1/gm at that
* current, so the lag falls and moves less with the signal. The sink is fed
* from the same PMOS units as the source, so the two track over the corners
* and the noise of the PMOS diode cancels between them. The sink's mirror is
* 1:1, because a diode at an eighth of its current put 80 uV rms of noise on
* the input.
xPB isum   pd vdda vdda sg13_lv_pmos w=80u l=2u ng=40  $ bleed, 40 units
xPK bd     pd vdda vdda sg13_lv_pmos w=80u l=2u ng=40  $ 40 units into the sink's diode
xNK bd   bd   vssa vssa sg13_lv_nmos w=32u l=2u ng=16  $ 1.25 uA/um
xNB ictl bd   vssa vssa sg13_lv_nmos w=32u l=2u ng=16  $ as xNK, 0.15 V to saturate, ictl stays above 0.29 V

* ------------------------------------------------------------------------------
* Cascode bias sink
* ------------------------------------------------------------------------------

* vcas sits near 85 mV at the slow corner, so the sink runs in weak inversion,
* where it saturates within four thermal voltages. The replica diode runs at
* about half the common-gate device's density, which sets isum 40 to 60 mV
* above the subtraction mirror's diode: with the mirror's drain that far into
* saturation the fast corner's tuning curve stays within 0.1 per volt of
* k2/k1.
xNW wd   wd   vssa vssa sg13_lv_nmos w=8u  l=2u ng=2   $ 0.25 uA/um
xNV vcas wd   vssa vssa sg13_lv_nmos w=12u l=2u ng=6   $ 3 uA into the replica diode
.ends bias_tree
