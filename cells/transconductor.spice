* ==============================================================================
* transconductor.spice : degenerated PMOS pair with dummy subtraction
* ==============================================================================

.subckt transconductor vg vb ictl vdda vssa

* main and dummy, gm*Rs above 4 at every corner
xPM ictl vg sm vdda sg13_lv_pmos w=128u l=0.5u ng=32  $ 4x the current at the same Vsg, half the drain of l=1u
xPD nd   vb sd vdda sg13_lv_pmos w=128u l=0.5u ng=32
xRM vdda sm vssa rppd w=4u l=30u b=0                  $ 1.95 kOhm, four times the gain of the signal current
xRD vdda sd vssa rppd w=4u l=30u b=0

* subtraction mirror, degenerated for noise
* The mirror's drain is the largest capacitance on ictl, so it is kept to 40 um
* of width (80 um at l=4u put 130 fF there).
xND nd   nd rd vssa sg13_lv_nmos w=40u l=2u ng=8      $ 80 um2, 4.7 uA/um
xNM ictl nd rm vssa sg13_lv_nmos w=40u l=2u ng=8
xRN rd vssa vssa rppd w=8u l=17u b=0                  $ 0.1 V at 4x the current
xRO rm vssa vssa rppd w=8u l=17u b=0
.ends transconductor
