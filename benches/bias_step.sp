* bias_step: settled bias, then a +5 % supply step with a 1 ns edge
* ============================================================================
* bias_step.sp    bias loop settling after a supply step
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias.spice
.include fixture.spice
.param vdd=1.2

* --- stimulus -----------------------------------------------------------------
vsup    vdd    0      pwl(0 {vdd} 1u {vdd} 1.001u {1.05*vdd})
vctl    ctl    0      1
xen     ctl    vdd    en     en_source
xdut    vdd 0 en vb_lna vcas vb_mix vlo_cm vb_buf fast bias

* --- routes -------------------------------------------------------------------
* The receiver's estimate of each output route.
cw_vb_lna   vb_lna   0        50f
cw_vcas     vcas     0        50f
cw_vb_mix   vb_mix   0        50f
cw_vlo_cm   vlo_cm   0        50f
cw_vb_buf   vb_buf   0        50f
cw_fast     fast     0        60f

* --- lna load -----------------------------------------------------------------
* Gate feed resistors of both halves, each gate about 1.3 pF.
xr_lna_p    vb_lna   g_lna_p  0  rppd      w=0.5u  l=102u  b=0
xr_lna_n    vb_lna   g_lna_n  0  rppd      w=0.5u  l=102u  b=0
xc_lna_p    g_lna_p  0           cap_cmim  w=29u   l=29u
xc_lna_n    g_lna_n  0           cap_cmim  w=29u   l=29u

* --- cascode load -------------------------------------------------------------
* The two cascode gates (0.6 pF each) are lumped into one capacitor.
xr_cas      vcas     g_cas    0  rppd      w=0.5u  l=20u   b=0
xc_cas1     g_cas    0           cap_cmim  w=56.6u l=56.6u
xc_cas2     g_cas    0           cap_cmim  w=56.6u l=56.6u
xc_cas_g    g_cas    0           cap_cmim  w=29u   l=29u

* --- mixer load ---------------------------------------------------------------
xr_mix_p    vb_mix   g_mix_p  0  rppd      w=0.5u  l=40u   b=0
xr_mix_n    vb_mix   g_mix_n  0  rppd      w=0.5u  l=40u   b=0
xc_mix_p    g_mix_p  0           cap_cmim  w=9u    l=9u
xc_mix_n    g_mix_n  0           cap_cmim  w=9u    l=9u
xc_mix_vb   vb_mix   0           cap_cmim  w=36u   l=36u

* The LO pins return through the LO interface's 2 pF coupling caps and
* 50 ohm.
xr_lo_p     vlo_cm   lo_p     0  rppd      w=2u    l=3.8u  b=0
xr_lo_n     vlo_cm   lo_n     0  rppd      w=2u    l=3.8u  b=0
xc_lo       vlo_cm   0           cap_cmim  w=52u   l=52u
c_lo_p      lo_p     s_lo_p   2p
c_lo_n      lo_n     s_lo_n   2p
r_lo_p      s_lo_p   0        50
r_lo_n      s_lo_n   0        50

* --- fast-start load ------------------------------------------------------------
* The gates of the four switches in lna and mixer.
xms_load_a  0  fast  0  0  sg13_lv_nmos  w=4u  l=0.13u  ng=1
xms_load_b  0  fast  0  0  sg13_lv_nmos  w=4u  l=0.13u  ng=1
xms_load_c  0  fast  0  0  sg13_lv_nmos  w=4u  l=0.13u  ng=1
xms_load_d  0  fast  0  0  sg13_lv_nmos  w=4u  l=0.13u  ng=1

* --- buffer load --------------------------------------------------------------
* The sinks of both followers, drains held near their operating point.
vout        out      0        0.5
xms_p       out  vb_buf  0  0  sg13_lv_nmos  w=76u  l=0.26u  ng=38
xms_n       out  vb_buf  0  0  sg13_lv_nmos  w=76u  l=0.26u  ng=38

.options method=gear reltol=1e-4
.control
save i(vsup) v(xdut.nres)
tran 1n 3u

* --- running before the step --------------------------------------------------
meas tran isup avg i(vsup) from=0.8u to=1u
meas tran vres0 avg v(xdut.nres) from=0.8u to=1u
meas tran vres1 avg v(xdut.nres) from=2.8u to=3u
let idd_ua = -isup*1e6
echo "idd_ua = $&idd_ua"

* --- step response of the core current ----------------------------------------
* v(nres) stands for the core current, since xr_core does not change with
* the step. The edge couples the supply into pgate, so the current jumps
* with the edge and overshoot_pct mostly shows that coupling. ring_pct is
* the loop's own overshoot: the swing past the final value opposite to the
* first excursion, in percent of that excursion.
if idd_ua > 100
  let change = vres1 - vres0
  let after = time ge 1.001u
  let dev = v(xdut.nres) - vres1
  let size = abs(dev)*after
  meas tran tpeak max_at size from=1.001u to=3u
  meas tran peak max size from=1.001u to=3u
  meas tran devpeak find dev at=tpeak
  let sense = change/abs(change)
  let overshoot_pct = 100*vecmax(sense*dev*after)/abs(change)
  let side = devpeak/abs(devpeak)
  let ring_pct = 100*vecmax(-side*dev*(time gt tpeak))/peak
  let outside = abs(dev) gt 0.01*abs(vres1)
  let settle_ns = (vecmax(time*outside*after) - 1u)*1e9
  echo "overshoot_pct = $&overshoot_pct"
  echo "ring_pct = $&ring_pct"
  echo "settle_ns = $&settle_ns"
else
  echo "bias is off before the step"
end
.endc
.end
