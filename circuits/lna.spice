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
* gate islands (about 25 pF) settle within the fast start. The LO ripple at
* the gates is rectified in the switch, so a narrow switch holds the island
* a few mV below vb_lna and leaves a 1.3 us tail after fast falls. fast
* falls slowly, so most of the channel charge returns to vb_lna.
xms_b_p    vb_lna  fast    gate_p  vss  sg13_lv_nmos  w=16u l=0.13u  ng=4   $ 0.9 mV of rectified offset at ss_cold
xms_b_n    vb_lna  fast    gate_n  vss  sg13_lv_nmos  w=16u l=0.13u  ng=4   $ 0.9 mV of rectified offset at ss_cold

* --- cascode gate -----------------------------------------------------------
xr_cas     vcas    cas     vss       rppd     w=0.5u  l=5u    b=0        $ 2.6 kohm, 25 ns with the cascode caps
xc_cas1    cas     vss     cap_cmim  w=56.6u  l=56.6u
xc_cas2    cas     vss     cap_cmim  w=56.6u  l=56.6u

* --- wire loads -------------------------------------------------------------
* Routes outside the drawn core. Its own wiring comes from extraction, and
* diplexer_in and diplexer_out carry the gate and drain routes.
cw_deg_p   deg_p   vss  20f   $ source route to the coil pad
cw_deg_n   deg_n   vss  20f   $ source route to the coil pad

.ends lna
