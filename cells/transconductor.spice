* ==============================================================================
* transconductor.spice : degenerated PMOS pair into a held summing node
* ==============================================================================

.subckt transconductor vg vb isum vcas ictl vdda vssa

* ------------------------------------------------------------------------------
* Main and dummy
* ------------------------------------------------------------------------------

* About 0.3 V across each degeneration resistor at tt, so gm*Rs is near 4 and
* the gain follows rppd. 96 um by 0.5 um keeps the gate at 1/30 of C_in.
xPM isum vg sm vdda sg13_lv_pmos w=96u l=0.5u ng=24     $ 170 uA at tt, gm/ID near 12
xPD nd   vb sd vdda sg13_lv_pmos w=96u l=0.5u ng=24     $ matched to xPM
xRM vdda sm vssa rppd w=1u l=6.8u b=0                   $ 1.77 kOhm, 0.07 counts/mV at tt
xRD vdda sd vssa rppd w=1u l=6.8u b=0

* ------------------------------------------------------------------------------
* Subtraction mirror
* ------------------------------------------------------------------------------

* Weak inversion and heavy degeneration, so that nd stays near 0.56 V at every
* corner. The threshold falls at fast while the current and the drop across
* the resistors rise, and the two cancel. gm*R is near 4, which keeps the
* mirror's noise below that of the main pair.
xND nd   nd rd vssa sg13_lv_nmos w=128u l=1u ng=32      $ 1.3 uA/um at tt
xNM isum nd rm vssa sg13_lv_nmos w=128u l=1u ng=32      $ matched to xND
xRN rd vssa vssa rppd w=1u l=4.4u b=0                   $ 1.14 kOhm
xRO rm vssa vssa rppd w=1u l=4.4u b=0

* ------------------------------------------------------------------------------
* Summing node
* ------------------------------------------------------------------------------

* The common-gate device holds isum at vcas plus its own Vsg, and the replica
* diode sets vcas one Vsg below nd at the same current density, so isum sits
* at nd. Main and dummy, mirror input and output, then see equal drains at
* every corner and the output offset stays below 2% of the centre current.
* The replica's current (2 uA from the bias tree) leaves nd, so the mirror
* subtracts that much less and it joins the centre current. Both bodies are
* tied to their sources to keep the body effect out of the match.
xPC ictl vcas isum isum sg13_lv_pmos w=48u l=0.26u ng=12  $ 22 uA, 0.46 uA/um, weak inversion
xPV vcas vcas nd   nd   sg13_lv_pmos w=4u  l=0.26u ng=1   $ one finger of xPC at 2 uA

.ends transconductor
