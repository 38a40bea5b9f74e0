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
xsn     vg  enb  vb  vssa  sg13_lv_nmos  w=10u  l=0.13u
xsp     vg  en   vb  vdda  sg13_lv_pmos  w=10u  l=0.13u

* ------------------------------------------------------------------------------
* Settle divider
* ------------------------------------------------------------------------------

* The rail's power-up step pushes C_in's charge into vb while the switch is
* closed, and the 45 kOhm divider would take microseconds to absorb it. While
* en is low a 300 Ohm copy of the divider holds vb (0.75 mA), so vg and vb
* settle within 30 ns of the ramp. Each leg's resistor is short by its switch's
* 60 Ohm, so both dividers give vdda/4.
xfp     vdda  end  ft  vdda  sg13_lv_pmos  w=40u  l=0.13u
xrft    ft    vb   vssa  rppd  w=2u  l=8.5u   b=0
xrfb    vb    fb   vssa  rppd  w=4u  l=5.08u  b=0
xfn     fb    enb  vssa  vssa  sg13_lv_nmos  w=10u  l=0.13u

* Enable inverters
* The upper settle leg opens one gate delay after the lower one. Opened the
* other way round, the lower leg alone would pull vb down by 30 mV.
xin     enb  en   vssa  vssa  sg13_lv_nmos  w=0.5u  l=0.13u
xip     enb  en   vdda  vdda  sg13_lv_pmos  w=1u    l=0.13u
xdn     end  enb  vssa  vssa  sg13_lv_nmos  w=0.5u  l=0.13u
xdp     end  enb  vdda  vdda  sg13_lv_pmos  w=1u    l=0.13u

.ends ripple_input
