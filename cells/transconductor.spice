* ==============================================================================
* transconductor.spice : degenerated PMOS pair with dummy subtraction
* ==============================================================================

.subckt transconductor vg vb ictl vdda vssa

* main and dummy, gm*Rs above 4 at every corner
xPM ictl vg sm vdda sg13_lv_pmos w=64u l=1u ng=16    $ gm/ID 12.6 at 47 uA, 64 um2 for flicker and offset
xPD nd   vb sd vdda sg13_lv_pmos w=64u l=1u ng=16
xRM vdda sm vssa rppd w=1u l=30u b=0                $ 7.8 kOhm, gm*Rs 4.6 at tt and 4.4 at fast
xRD vdda sd vssa rppd w=1u l=30u b=0

* subtraction mirror, degenerated for noise
xND nd   nd rd vssa sg13_lv_nmos w=80u l=4u ng=16     $ 320 um2 against 47 uA of mismatch
xNM ictl nd rm vssa sg13_lv_nmos w=80u l=4u ng=16
xRN rd vssa vssa rppd w=2u l=17u b=0                 $ 0.1 V, gm*R near 1.4
xRO rm vssa vssa rppd w=2u l=17u b=0
.ends transconductor
