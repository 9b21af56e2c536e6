* ============================================================================
* mixer.spice    Gilbert cell with loads, bias and decoupling
* ============================================================================

.subckt mixer rf_p rf_n lo_p lo_n if_p if_n vb_mix vlo_cm fast vdd vss

xcore   rf_p rf_n lo_p lo_n if_p if_n vss  gilbert

* --- loads ------------------------------------------------------------------
xrl_p   vdd     if_p    vss  rppd  w=4u    l=5.9u   b=0   $ 400 ohm, 0.36 V drop at 0.9 mA
xrl_n   vdd     if_n    vss  rppd  w=4u    l=5.9u   b=0   $ 400 ohm, 0.36 V drop at 0.9 mA

* --- rf gate bias -----------------------------------------------------------
xrb_p   vb_mix  rf_p    vss  rppd  w=0.5u  l=40u    b=0   $ 20 kohm, negligible noise at the gate
xrb_n   vb_mix  rf_n    vss  rppd  w=0.5u  l=40u    b=0   $ 20 kohm, negligible noise at the gate

* --- lo self-bias -----------------------------------------------------------
* Low enough that the LO pins' coupling caps (2 pF each at the LO
* interface) charge to vlo_cm within the fast start, and still ten times a
* 50 ohm source, which can force either static LO state with DC.
xrlo_p  vlo_cm  lo_p    vss  rppd  w=2u    l=3.8u   b=0   $ 0.5 kohm
xrlo_n  vlo_cm  lo_n    vss  rppd  w=2u    l=3.8u   b=0   $ 0.5 kohm

* --- fast start -------------------------------------------------------------
* The RF gates sit behind the trap caps of diplexer_out, about 18 pF each.
xms_rb_p  vb_mix  fast   rf_p  vss  sg13_lv_nmos  w=24u l=0.13u  ng=6   $ weak at ss_cold, where vb_mix is high
xms_rb_n  vb_mix  fast   rf_n  vss  sg13_lv_nmos  w=24u l=0.13u  ng=6   $ weak at ss_cold, where vb_mix is high

* --- decoupling -------------------------------------------------------------
xcd_vb  vb_mix  vss     cap_cmim  w=36u  l=36u            $ 1.9 pF
xcd_lo  vlo_cm  vss     cap_cmim  w=52u  l=52u            $ 4.1 pF
xcd_dd  vdd     vss     cap_cmim  w=60u  l=60u            $ 5.4 pF

* --- wire loads -------------------------------------------------------------
* Routes outside the drawn quad. Its own wiring comes from extraction.
cw_lo_p lo_p    vss  15f                                  $ LO pad route
cw_lo_n lo_n    vss  15f                                  $ LO pad route
cw_if_p if_p    vss  10f                                  $ route to the loads
cw_if_n if_n    vss  10f                                  $ route to the loads

.ends mixer
