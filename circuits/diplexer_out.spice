* ============================================================================
* diplexer_out.spice    LNA load tanks and output branches
* ============================================================================

.subckt diplexer_out lna_p lna_n rf_p rf_n if_p if_n vdd vss

* The 900 MHz tank sits at vdd and the 100 MHz tank at the drain. The tap
* between them then carries the RF but almost no IF, because the 7.5 nH coil
* is a few ohms at 100 MHz, and the RF branch gets 30 dB of IF rejection over
* the whole IF band before its own trap.

* --- 900 MHz tank -----------------------------------------------------------
xl_rt_p    vdd       tap_p      coil      l=7.5n   f0=900e6            $ 42 ohm at 900 MHz, loaded Q 3.1
xc_rt_p    vdd       tap_p      cap_cmim  w=48u    l=48u               $ 3.46 pF, tunes with the branch and drain loads
xr_rt_p    vdd       tap_p      vss       rppd     w=4u   l=2.6u  b=0  $ 186 ohm, sets RF gain and Q
xl_rt_n    vdd       tap_n      coil      l=7.5n   f0=900e6            $ 42 ohm at 900 MHz, loaded Q 3.1
xc_rt_n    vdd       tap_n      cap_cmim  w=48u    l=48u               $ 3.46 pF, tunes with the branch and drain loads
xr_rt_n    vdd       tap_n      vss       rppd     w=4u   l=2.6u  b=0  $ 186 ohm, sets RF gain and Q

* --- 100 MHz tank -----------------------------------------------------------
xl_it_p    tap_p     lna_p      coil      l=190n   f0=100e6            $ 119 ohm at 100 MHz
xc_it1_p   tap_p     lna_p      cap_cmim  w=60.1u  l=60.1u             $ 2 x 5.4 pF, the IF filter input adds 1.8 pF
xc_it2_p   tap_p     lna_p      cap_cmim  w=60.1u  l=60.1u             $ second half of the tank capacitor
xr_it_p    tap_p     lna_p      vss       rppd     w=2u   l=2.8u  b=0  $ 397 ohm, IF gain 23 dB, loaded Q 2.4
xl_it_n    tap_n     lna_n      coil      l=190n   f0=100e6            $ 119 ohm at 100 MHz
xc_it1_n   tap_n     lna_n      cap_cmim  w=60.1u  l=60.1u             $ 2 x 5.4 pF, the IF filter input adds 1.8 pF
xc_it2_n   tap_n     lna_n      cap_cmim  w=60.1u  l=60.1u             $ second half of the tank capacitor
xr_it_n    tap_n     lna_n      vss       rppd     w=2u   l=2.8u  b=0  $ 397 ohm, IF gain 23 dB, loaded Q 2.4

* --- RF branch to the mixer -------------------------------------------------
* The image notch sits at the mixer side of the DC block, where the source
* impedance is a few hundred ohms, and not at the tank tap, where a Q = 10
* notch reached only 14 dB at the cmim corners. Above its resonance the
* notch is an inductive shunt that resonates with xc_o above the band, so
* xc_o and xc_sh set the 900 MHz gain instead of the tank capacitor.
* The branch gives the mixer 9 dB less RF at tt than the plain 1 pF block
* before the notch, for the stretch IIP3. The loss is taken in the shunt
* (a 25 nH notch) rather than in a smaller xc_o, because the LNA noise
* figure at the mixer input grows as xc_o shrinks. The branch peak stays
* above the band, so its gain rises at the cmim wcs corners, where the
* mixer's own gain is least.
xc_o_p     tap_p     rf_p       cap_cmim  w=19.3u  l=19.3u             $ 0.56 pF DC block, sets the RF at the mixer
xc_sh_p    rf_p      vss        cap_cmim  w=16.7u  l=16.7u             $ 0.42 pF, least spread of the 900 MHz gain over cmim
xr_nt_p    rf_p      trap_p     vss       rppd     w=4u   l=1.3u  b=0  $ 102 ohm damps the trap resonance near 320 MHz
xl_nt_p    trap_p    trap_mid_p coil      l=150n   f0=100e6            $ series trap at 100 MHz
xc_nt1_p   trap_mid_p vss       cap_cmim  w=61.2u  l=61.2u             $ trap, 3 x 5.6 pF
xc_nt2_p   trap_mid_p vss       cap_cmim  w=61.2u  l=61.2u             $ trap
xc_nt3_p   trap_mid_p vss       cap_cmim  w=61.2u  l=61.2u             $ trap
xc_im_p    rf_p      notch_p    cap_cmim  w=37.1u  l=37.1u             $ 2.07 pF, image notch at 700 MHz
xl_im_p    notch_p   vss        coil      l=25n    f0=700e6            $ 11 ohm at the notch, j56 ohm at 900 MHz
xc_o_n     tap_n     rf_n       cap_cmim  w=19.3u  l=19.3u             $ 0.56 pF DC block, sets the RF at the mixer
xc_sh_n    rf_n      vss        cap_cmim  w=16.7u  l=16.7u             $ 0.42 pF, least spread of the 900 MHz gain over cmim
xr_nt_n    rf_n      trap_n     vss       rppd     w=4u   l=1.3u  b=0  $ 102 ohm damps the trap resonance near 320 MHz
xl_nt_n    trap_n    trap_mid_n coil      l=150n   f0=100e6            $ series trap at 100 MHz
xc_nt1_n   trap_mid_n vss       cap_cmim  w=61.2u  l=61.2u             $ trap, 3 x 5.6 pF
xc_nt2_n   trap_mid_n vss       cap_cmim  w=61.2u  l=61.2u             $ trap
xc_nt3_n   trap_mid_n vss       cap_cmim  w=61.2u  l=61.2u             $ trap
xc_im_n    rf_n      notch_n    cap_cmim  w=37.1u  l=37.1u             $ 2.07 pF, image notch at 700 MHz
xl_im_n    notch_n   vss        coil      l=25n    f0=700e6            $ 11 ohm at the notch, j56 ohm at 900 MHz

* --- IF branch to the buffer ------------------------------------------------
xr_f_p     lna_p     filter_p   vss       rppd     w=2u   l=1.27u b=0  $ 199 ohm damps the filter peak
xl_f_p     filter_p  if_p       coil      l=330n   f0=100e6            $ low-pass near 220 MHz, 24 dB down at 900 MHz
xc_f_p     if_p      vss        cap_cmim  w=31.1u  l=31.1u             $ 1.45 pF plus the buffer gate
xr_f_n     lna_n     filter_n   vss       rppd     w=2u   l=1.27u b=0  $ 199 ohm damps the filter peak
xl_f_n     filter_n  if_n       coil      l=330n   f0=100e6            $ low-pass near 220 MHz, 24 dB down at 900 MHz
xc_f_n     if_n      vss        cap_cmim  w=31.1u  l=31.1u             $ 1.45 pF plus the buffer gate

* --- wire loads -------------------------------------------------------------
cw_lna_p   lna_p     vss  20f                                           $ drain pad route
cw_lna_n   lna_n     vss  20f                                           $ drain pad route
cw_tap_p   tap_p     vss  20f                                           $ tank tap pad route
cw_tap_n   tap_n     vss  20f                                           $ tank tap pad route
cw_rf_p    rf_p      vss  15f                                           $ route to the mixer
cw_rf_n    rf_n      vss  15f                                           $ route to the mixer
cw_notch_p notch_p   vss  20f                                           $ notch coil pad route
cw_notch_n notch_n   vss  20f                                           $ notch coil pad route
cw_if_p    if_p      vss  10f                                           $ route to the buffer
cw_if_n    if_n      vss  10f                                           $ route to the buffer

.ends diplexer_out
