* ============================================================================
* fixture.spice    bench balun, LO source and IF load
* ============================================================================

* --- antenna balun ------------------------------------------------------------
* The differential EMF is v(emf); kick drives the centre tap, which
* returns through rct (25 ohm, or 1 Tohm for an open tap). The source
* resistors are noiseless, and nf.sp adds their 290 K noise itself,
* because an instance temp= here is read 27 C too high.
.subckt balun emf kick rf_p rf_n rct=25
e_p     src_p  ct     emf 0  0.5
e_n     src_n  ct     emf 0 -0.5
rs_p    src_p  rf_p   50     noisy=0
rs_n    src_n  rf_n   50     noisy=0
rct     ct     kick   {rct}  noisy=0
.ends balun

* --- lo source ----------------------------------------------------------------
* 50 ohm per side through the 2 pF coupling of the LO interface, so the
* pins keep their own vlo_cm. With amp=0 the quad stays balanced.
.subckt lo_source lo_p lo_n amp=0.3 period=1.25n edge=100p
v_p     e_p    0      pulse({-amp} {amp} {-edge/2} {edge} {edge} {period/2-edge} {period})
v_n     e_n    0      pulse({amp} {-amp} {-edge/2} {edge} {edge} {period/2-edge} {period})
r_p     e_p    c_p    50
r_n     e_n    c_n    50
c_p     c_p    lo_p   2p
c_n     c_n    lo_n   2p
.ends lo_source

* --- static lo state ----------------------------------------------------------
* A floating DC source through 50 ohm per side holds one quad state and
* leaves the common mode at vlo_cm. state=1 or -1, or 0 for both pins at
* vlo_cm, the crossing point of a running LO.
.subckt lo_static lo_p lo_n state=1 amp=0.3
v_s     s_p    s_n    {2*amp*state}
r_p     s_p    lo_p   50
r_n     s_n    lo_n   50
.ends lo_static

* --- if load ------------------------------------------------------------------
.subckt if_load if_p if_n
r_l     if_p   if_n   1k
c_l     if_p   if_n   1p
.ends if_load

* --- enable source -----------------------------------------------------------
* A logic output on the receiver's own supply: ctl is a 0 to 1 waveform
* with the edges of the driving gate (100 ps), high is v(vdd), and the
* output resistance is that of a small CMOS driver.
.subckt en_source ctl vdd en r=200
b_en    drv    0      v = v(vdd) * v(ctl)
r_en    drv    en     {r}
.ends en_source
