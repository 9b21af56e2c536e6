* ============================================================================
* gilbert.spice    RF pair and switching quad of the mixer
* ============================================================================

.subckt gilbert rf_p rf_n lo_p lo_n if_p if_n vss

* --- rf pair ----------------------------------------------------------------
xm_rf_p  cs_p  rf_p  vss   vss  sg13_lv_nmos  w=120u  l=0.13u  ng=24   $ gm 13 mS at 0.9 mA, Vdsat below 0.2 V
xm_rf_n  cs_n  rf_n  vss   vss  sg13_lv_nmos  w=120u  l=0.13u  ng=24   $ gm 13 mS at 0.9 mA, Vdsat below 0.2 V

* --- switching quad ---------------------------------------------------------
xm_q1    if_p  lo_p  cs_p  vss  sg13_lv_nmos  w=80u   l=0.13u  ng=16   $ low Vgs keeps RF Vds above 0.2 V
xm_q2    if_n  lo_n  cs_p  vss  sg13_lv_nmos  w=80u   l=0.13u  ng=16   $ low Vgs keeps RF Vds above 0.2 V
xm_q3    if_n  lo_p  cs_n  vss  sg13_lv_nmos  w=80u   l=0.13u  ng=16   $ low Vgs keeps RF Vds above 0.2 V
xm_q4    if_p  lo_n  cs_n  vss  sg13_lv_nmos  w=80u   l=0.13u  ng=16   $ low Vgs keeps RF Vds above 0.2 V

.ends gilbert
