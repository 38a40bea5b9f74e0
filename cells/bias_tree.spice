* ==============================================================================
* bias_tree.spice : reference mirrors for the ring currents
* ==============================================================================

.subckt bias_tree iref isum vcas ifloor vdda vssa

* reference diode and PMOS feed, 10 uA to 5 uA
xNR iref iref vssa vssa sg13_lv_nmos w=4u  l=2u ng=2   $ 2.5 uA/um
xNP pd   iref vssa vssa sg13_lv_nmos w=2u  l=2u ng=1   $ half the reference

* PMOS diode and outputs, 1 uA a unit
xPR pd     pd vdda vdda sg13_lv_pmos w=10u l=2u ng=5   $ five units
xPC isum   pd vdda vdda sg13_lv_pmos w=40u l=2u ng=20  $ centre current, 20 units, 7.6 steps at tt on the drawn ring
xPF ifloor pd vdda vdda sg13_lv_pmos w=2u  l=2u ng=1   $ floor current, one unit, scaled 9.75x in the ring
xPW wd     pd vdda vdda sg13_lv_pmos w=2u  l=2u ng=1   $ one unit for the cascode bias sink

* cascode bias sink
* vcas sits near 90 mV at the slow corner, so the sink runs in weak inversion,
* where it saturates within four thermal voltages.
xNW wd   wd   vssa vssa sg13_lv_nmos w=8u  l=2u ng=2   $ 0.125 uA/um
xNV vcas wd   vssa vssa sg13_lv_nmos w=16u l=2u ng=8   $ 2 uA into the replica diode
.ends bias_tree
