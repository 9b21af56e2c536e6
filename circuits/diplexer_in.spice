* ============================================================================
* diplexer_in.spice    RF and IF feeds of the LNA gates
* ============================================================================

.subckt diplexer_in ant_p ant_n ret_p ret_n gate_p gate_n vss

* Capacitors above 8 pF are split into repeated instances, the largest that
* the kit's cmim cell draws.

* --- RF branch, p half ------------------------------------------------------
xc_dc1_p   ant_p     rf_mid_p   cap_cmim  w=66.4u  l=66.4u        $ DC block, 3 x 6.6 pF, -j9 ohm at 900 MHz
xc_dc2_p   ant_p     rf_mid_p   cap_cmim  w=66.4u  l=66.4u        $ DC block
xc_dc3_p   ant_p     rf_mid_p   cap_cmim  w=66.4u  l=66.4u        $ DC block
xl_tr_p    rf_mid_p  coil_in_p  coil      l=200n   f0=100e6       $ trap coil, 1.2 kohm at 100 MHz
xc_tr1_p   rf_mid_p  coil_in_p  cap_cmim  w=65.1u  l=65.1u        $ trap, 2 x 6.35 pF, -j14 ohm at 900 MHz
xc_tr2_p   rf_mid_p  coil_in_p  cap_cmim  w=65.1u  l=65.1u        $ trap
xl_g_p     coil_in_p gate_p     coil      l=26n    f0=900e6       $ gate coil, tunes the extracted gate, S11 -12 dB at tt

* --- RF branch, n half ------------------------------------------------------
xc_dc1_n   ant_n     rf_mid_n   cap_cmim  w=66.4u  l=66.4u        $ DC block, 3 x 6.6 pF, -j9 ohm at 900 MHz
xc_dc2_n   ant_n     rf_mid_n   cap_cmim  w=66.4u  l=66.4u        $ DC block
xc_dc3_n   ant_n     rf_mid_n   cap_cmim  w=66.4u  l=66.4u        $ DC block
xl_tr_n    rf_mid_n  coil_in_n  coil      l=200n   f0=100e6       $ trap coil, 1.2 kohm at 100 MHz
xc_tr1_n   rf_mid_n  coil_in_n  cap_cmim  w=65.1u  l=65.1u        $ trap, 2 x 6.35 pF, -j14 ohm at 900 MHz
xc_tr2_n   rf_mid_n  coil_in_n  cap_cmim  w=65.1u  l=65.1u        $ trap
xl_g_n     coil_in_n gate_n     coil      l=26n    f0=900e6       $ gate coil, tunes the extracted gate

* --- FM-band trap -----------------------------------------------------------
* A series LC to vss at each antenna pin, 1.6 ohm at 100 MHz against the
* 50 ohm source, so a 100 MHz antenna tone is shorted before it reaches the
* RF trap. At 900 MHz the branch is j140 ohm in shunt, with almost no loss.
* It resonates at 98.5 MHz, 1.5 % low, because the receiver's IF rejection
* is least at the bcs corners, where cmim moves the trap up by 5 %.
xl_fm_p    ant_p     fm_p       coil      l=25n    f0=100e6       $ 1.6 ohm at 100 MHz
xc_fm1_p   fm_p      vss        cap_cmim  w=70.5u  l=70.5u        $ 14 x 7.46 pF, 104.4 pF
xc_fm2_p   fm_p      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm3_p   fm_p      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm4_p   fm_p      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm5_p   fm_p      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm6_p   fm_p      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm7_p   fm_p      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm8_p   fm_p      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm9_p   fm_p      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm10_p  fm_p      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm11_p  fm_p      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm12_p  fm_p      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm13_p  fm_p      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm14_p  fm_p      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xl_fm_n    ant_n     fm_n       coil      l=25n    f0=100e6       $ 1.6 ohm at 100 MHz
xc_fm1_n   fm_n      vss        cap_cmim  w=70.5u  l=70.5u        $ 14 x 7.46 pF, 104.4 pF
xc_fm2_n   fm_n      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm3_n   fm_n      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm4_n   fm_n      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm5_n   fm_n      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm6_n   fm_n      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm7_n   fm_n      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm8_n   fm_n      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm9_n   fm_n      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm10_n  fm_n      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm11_n  fm_n      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm12_n  fm_n      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm13_n  fm_n      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap
xc_fm14_n  fm_n      vss        cap_cmim  w=70.5u  l=70.5u        $ FM trap

* --- IF branch --------------------------------------------------------------
xc_if_p    ret_p     if_mid_p   cap_cmim  w=45.9u  l=45.9u        $ 3.16 pF, series resonance with xl_if_p at 100 MHz
xl_if_p    if_mid_p  gate_p     coil      l=800n   f0=100e6       $ 4.5 kohm at 900 MHz keeps the return off the gate
xc_if_n    ret_n     if_mid_n   cap_cmim  w=45.9u  l=45.9u        $ 3.16 pF, series resonance with xl_if_n at 100 MHz
xl_if_n    if_mid_n  gate_n     coil      l=800n   f0=100e6       $ 4.5 kohm at 900 MHz keeps the return off the gate

* --- common-mode termination ----------------------------------------------
* A balun with an open centre tap leaves the antenna common mode floating,
* and the common-mode reflex loop then peaks near 250 MHz. The split
* capacitor is a virtual ground for the differential signal, so only the
* common mode reaches xr_cm and is damped.
xc_cm_p    ant_p     ant_cm     cap_cmim  w=18.3u  l=18.3u        $ 0.5 pF, small beside 50 ohm at 900 MHz
xc_cm_n    ant_n     ant_cm     cap_cmim  w=18.3u  l=18.3u        $ 0.5 pF
xr_cm      ant_cm    vss        vss       rppd     w=2u  l=1.27u b=0  $ 199 ohm, most damping of the 250 MHz peak

* --- wire loads -------------------------------------------------------------
cw_ant_p   ant_p     vss  20f                                      $ antenna pad route
cw_ant_n   ant_n     vss  20f                                      $ antenna pad route
cw_fm_p    fm_p      vss  20f                                      $ FM trap coil pad route
cw_fm_n    fm_n      vss  20f                                      $ FM trap coil pad route
cw_coil_p  coil_in_p vss  20f                                      $ gate coil pad route
cw_coil_n  coil_in_n vss  20f                                      $ gate coil pad route
cw_gate_p  gate_p    vss  20f                                      $ gate coil return to the core
cw_gate_n  gate_n    vss  20f                                      $ gate coil return to the core

.ends diplexer_in
