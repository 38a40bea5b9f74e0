* ==============================================================================
* transconductor.spice : degenerated PMOS pair with dummy subtraction
* ==============================================================================

.subckt transconductor vg vb ictl vdda vssa

* main and dummy, gm*Rs above 4 at every corner
xPM ictl vg sm vdda sg13_lv_pmos w=64u l=1u ng=16
xPD nd   vb sd vdda sg13_lv_pmos w=64u l=1u ng=16
xRM vdda sm vssa rppd w=1u l=30u b=0
xRD vdda sd vssa rppd w=1u l=30u b=0

* subtraction mirror, degenerated for noise
xND nd   nd rd vssa sg13_lv_nmos w=80u l=4u ng=16
xNM ictl nd rm vssa sg13_lv_nmos w=80u l=4u ng=16
xRN rd vssa vssa rppd w=2u l=17u b=0
xRO rm vssa vssa rppd w=2u l=17u b=0
.ends transconductor
