* ==============================================================================
* ripple_input.spice : rail coupling, gate bias and settle switch
* ==============================================================================

.subckt ripple_input rail vg vb en vdda vssa

* ------------------------------------------------------------------------------
* Coupling capacitor
* ------------------------------------------------------------------------------

* Bottom plates sit on the rail, so their substrate capacitance loads the rail
* and not the gate. Two 70 um units give 14.7 pF, 25 times the gate load.
xcin1   vg  rail  cap_cmim  w=70u  l=70u
xcin2   vg  rail  cap_cmim  w=70u  l=70u

* ------------------------------------------------------------------------------
* Gate bias resistor
* ------------------------------------------------------------------------------

* 1.05 MOhm with 14.7 pF puts the corner at 10 kHz typical and 18 kHz at bcs
* and 105 C, where rhigh loses 25% to process and 17% to temperature.
xrb     vg  vb  vssa  rhigh  w=0.5u  l=325u  b=0

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------

* vb = vdda/4 at 5 uA keeps the transconductor's degeneration large at the
* slow corner. The 45 kOhm Thevenin resistance is filtered by 10 pF (350 kHz),
* so the dummy gate sees under 20 uV rms over 0.1-5 MHz.
xrtop   vdda  vb  vssa  rppd  w=0.5u  l=354u  b=0
xrbot   vb  vssa  vssa  rppd  w=0.5u  l=118u  b=0
xcvb1   vb  vssa  cap_cmim  w=58u  l=58u
xcvb2   vb  vssa  cap_cmim  w=58u  l=58u

* ------------------------------------------------------------------------------
* Settle switch
* ------------------------------------------------------------------------------

* Closed while en is low, so vg reaches vb within R_on C_in (about 10 ns)
* instead of R_b C_in. The NMOS does the work near 0.3 V, the PMOS only
* helps if vg is pulled high by a rail step.
xsn     vg  enb  vb  vssa  sg13_lv_nmos  w=2u  l=0.13u
xsp     vg  en   vb  vdda  sg13_lv_pmos  w=2u  l=0.13u

* Enable inverter
xin     enb  en  vssa  vssa  sg13_lv_nmos  w=0.5u  l=0.13u
xip     enb  en  vdda  vdda  sg13_lv_pmos  w=1u    l=0.13u

.ends ripple_input
