* ==============================================================================
* transconductor.spice : degenerated PMOS pair with dummy subtraction
* ==============================================================================

.subckt transconductor vg vb ictl vdda vssa

* main and dummy
* gm*Rs is about 2.2 (230 uA at tt). The main current's own k2/k1 stays near
* -0.12 per volt, so the width is not raised, which would load vg and ictl.
xPM ictl vg sm vdda sg13_lv_pmos w=128u l=0.5u ng=32  $ 4x the current at the same Vsg, half the drain of l=1u
xPD nd   vb sd vdda sg13_lv_pmos w=128u l=0.5u ng=32
xRM vdda sm vssa rppd w=4u l=23.08u b=0               $ 1.5 kOhm, 0.10 counts/mV at tt
xRD vdda sd vssa rppd w=4u l=23.08u b=0

* subtraction mirror, degenerated for noise
* The mirror's drain is the largest capacitance on ictl, so it is kept to 40 um
* of width (80 um at l=4u put 130 fF there).
xND nd   nd rd vssa sg13_lv_nmos w=40u l=2u ng=8      $ 80 um2, 5.7 uA/um
xNM ictl nd rm vssa sg13_lv_nmos w=40u l=2u ng=8

* Only 64 mV of degeneration, so xNM keeps its saturation margin at fast
* (ictl near 0.36 V). With 0.1 V the output offset reached 29 uA at fast and
* the ring 15.8 steps a clock.
xRN rd vssa vssa rppd w=8u l=8.5u b=0                 $ 276 Ohm
xRO rm vssa vssa rppd w=8u l=8.5u b=0
.ends transconductor
