* ============================================================================
* if_buffer.spice    source followers driving the IF pins
* ============================================================================

.subckt if_buffer in_p in_n out_p out_n vb vdd vss

* --- followers --------------------------------------------------------------
xmf_p     vdd    in_p   out_p  vss  sg13_lv_nmos w=120u l=0.13u ng=24  $ 15 mS, -2.5 dB into the IF load, 42 fF in
xmf_n     vdd    in_n   out_n  vss  sg13_lv_nmos w=120u l=0.13u ng=24  $ 15 mS, -2.5 dB into the IF load, 42 fF in

* --- sinks ------------------------------------------------------------------
xms_p     out_p  vb     vss    vss  sg13_lv_nmos w=76u  l=0.26u ng=38  $ 38 bias replica fingers, 1.2 mA
xms_n     out_n  vb     vss    vss  sg13_lv_nmos w=76u  l=0.26u ng=38  $ 38 bias replica fingers, 1.2 mA

* --- wire loads -------------------------------------------------------------
cw_in_p   in_p   vss    10f
cw_in_n   in_n   vss    10f
cw_out_p  out_p  vss    30f
cw_out_n  out_n  vss    30f

.ends if_buffer
