* ============================================================================
* lna.spice    reflex LNA with its diplexers and bias feed
* ============================================================================

.subckt lna ant_p ant_n ret_p ret_n rf_p rf_n if_p if_n vb_lna vcas fast vdd vss

* --- signal path ------------------------------------------------------------
xdin       ant_p   ant_n   ret_p   ret_n   gate_p  gate_n  vss      diplexer_in
xcore      gate_p  gate_n  deg_p   deg_n   drain_p drain_n cas  vss lna_core
xdout      drain_p drain_n rf_p    rf_n    if_p    if_n    vdd  vss diplexer_out

* --- degeneration -----------------------------------------------------------
* The halves share xl_cm, which carries no differential current. It
* degenerates only the common mode, which the quad passes in every LO
* state, and so weakens the common-mode reflex loop.
xl_s_p     deg_p   src_cm  coil      l=1.5n   f0=900e6
xl_s_n     deg_n   src_cm  coil      l=1.5n   f0=900e6
xl_cm      src_cm  vss     coil      l=15n    f0=200e6

* --- gate bias --------------------------------------------------------------
* The gates take their DC only from here, since both diplexer_in branches
* are DC-blocked. 52 kohm stays above 40 kohm at res_bcs.
xr_b_p     vb_lna  gate_p  vss       rppd     w=0.5u  l=102u  b=0
xr_b_n     vb_lna  gate_n  vss       rppd     w=0.5u  l=102u  b=0

* --- fast start -------------------------------------------------------------
* The switches short the bias resistors while fast is high, so that the
* gate islands (about 25 pF) settle in tens of ns. 1 um keeps their charge
* injection near 50 uV and their junctions a few fF on the gates.
xms_b_p    vb_lna  fast    gate_p  vss  sg13_lv_nmos  w=4u  l=0.13u  ng=1   $ about 2 kohm on at ss_cold
xms_b_n    vb_lna  fast    gate_n  vss  sg13_lv_nmos  w=4u  l=0.13u  ng=1   $ about 2 kohm on at ss_cold

* --- cascode gate -----------------------------------------------------------
xr_cas     vcas    cas     vss       rppd     w=0.5u  l=20u   b=0
xc_cas1    cas     vss     cap_cmim  w=56.6u  l=56.6u
xc_cas2    cas     vss     cap_cmim  w=56.6u  l=56.6u

* --- wire loads -------------------------------------------------------------
* Routes outside the drawn core. Its own wiring comes from extraction, and
* diplexer_in and diplexer_out carry the gate and drain routes.
cw_deg_p   deg_p   vss  20f   $ source route to the coil pad
cw_deg_n   deg_n   vss  20f   $ source route to the coil pad

.ends lna
