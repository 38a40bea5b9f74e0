* ==============================================================================
* bias_tree.spice : reference mirrors for the ring currents
* ==============================================================================

.subckt bias_tree iref ictl ifloor vdda vssa

* reference diode and PMOS feed, 10 uA to 5 uA
xNR iref iref vssa vssa sg13_lv_nmos w=4u  l=2u ng=2   $ 2.5 uA/um
xNP pd   iref vssa vssa sg13_lv_nmos w=2u  l=2u ng=1   $ half the reference

* PMOS diode and outputs, 1 uA a unit
xPR pd     pd vdda vdda sg13_lv_pmos w=10u l=2u ng=5   $ five units
xPC ictl   pd vdda vdda sg13_lv_pmos w=32u l=2u ng=16  $ centre current, sixteen units
xPF ifloor pd vdda vdda sg13_lv_pmos w=2u  l=2u ng=1   $ floor current, one unit, scaled 6.5x in the ring
.ends bias_tree
