* ============================================================================
* lna_core.spice    cascode devices of both LNA halves
* ============================================================================

.subckt lna_core in_p in_n deg_p deg_n out_p out_n cas vss

* --- common source ----------------------------------------------------------
xm_cs_p   mid_p  in_p  deg_p  vss  sg13_lv_nmos  w=1200u  l=0.13u  ng=240   $ 2.5 mA at gm/Id 19, about 1 pF of gate for the gate coil
xm_cs_n   mid_n  in_n  deg_n  vss  sg13_lv_nmos  w=1200u  l=0.13u  ng=240   $ same as xm_cs_p

* --- cascode ----------------------------------------------------------------
xm_cas_p  out_p  cas   mid_p  vss  sg13_lv_nmos  w=600u   l=0.13u  ng=120   $ half width, leaves 0.38 V on xm_cs_p at ss_cold
xm_cas_n  out_n  cas   mid_n  vss  sg13_lv_nmos  w=600u   l=0.13u  ng=120   $ same as xm_cas_p

.ends lna_core
