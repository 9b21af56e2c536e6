* ============================================================================
* if_return.spice    two-pole RC low-pass of the IF return
* ============================================================================
* The first pole uses the mixer loads as its resistor and has no rppd of its
* own. The series rppd of the second pole is kept small because it divides
* against the IF branch of diplexer_in and adds noise at the LNA gate.

.subckt if_return in_p in_n out_p out_n vss

* --- first pole -------------------------------------------------------------
xc1_p  in_p   vss    cap_cmim  w=46u  l=46u          $ 3.2 pF, pole with the 400 ohm loads
xc1_n  in_n   vss    cap_cmim  w=46u  l=46u          $ 3.2 pF, pole with the 400 ohm loads

* --- second pole ------------------------------------------------------------
xr2_p  in_p   out_p  vss  rppd  w=4u  l=1.12u  b=0   $ 90 ohm, block loss below 1 dB at 100 MHz
xr2_n  in_n   out_n  vss  rppd  w=4u  l=1.12u  b=0   $ 90 ohm, block loss below 1 dB at 100 MHz
xc2_p  out_p  vss    cap_cmim  w=38u  l=38u          $ 2.2 pF, second pole with 90 ohm and the load
xc2_n  out_n  vss    cap_cmim  w=38u  l=38u          $ 2.2 pF, second pole with 90 ohm and the load

* --- wire loads -------------------------------------------------------------
cw_in_p   in_p   vss  15f                            $ route from the mixer loads
cw_in_n   in_n   vss  15f                            $ route from the mixer loads
cw_out_p  out_p  vss  20f                            $ route to the diplexer_in pad
cw_out_n  out_n  vss  20f                            $ route to the diplexer_in pad

.ends if_return
