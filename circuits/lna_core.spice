* ============================================================================
* lna_core.spice    cascode devices of both LNA halves
* ============================================================================

.subckt lna_core in_p in_n deg_p deg_n out_p out_n cas vss

* --- common source ----------------------------------------------------------
xm_cs_p   mid_p  in_p  deg_p  vss  sg13_lv_nmos  w=1200u  l=0.13u  ng=240   $ 2.5 mA at gm/Id 19, Cgg 1.2 pF for the 22 nH gate coil
xm_cs_n   mid_n  in_n  deg_n  vss  sg13_lv_nmos  w=1200u  l=0.13u  ng=240   $ same as xm_cs_p

* --- cascode ----------------------------------------------------------------
xm_cas_p  out_p  cas   mid_p  vss  sg13_lv_nmos  w=600u   l=0.13u  ng=120   $ half width, leaves 0.38 V on xm_cs_p at ss_cold
xm_cas_n  out_n  cas   mid_n  vss  sg13_lv_nmos  w=600u   l=0.13u  ng=120   $ same as xm_cas_p

* --- wire loads -------------------------------------------------------------
cw_in_p   in_p   vss  20f   $ gate feed from the coil pad
cw_in_n   in_n   vss  20f   $ gate feed from the coil pad
cw_mid_p  mid_p  vss  10f   $ short cascode link
cw_mid_n  mid_n  vss  10f   $ short cascode link
cw_out_p  out_p  vss  20f   $ drain route to the tank pads
cw_out_n  out_n  vss  20f   $ drain route to the tank pads

.ends lna_core
