* leak: LO feedthrough to the IF pins and the antenna port
* ============================================================================
* leak.sp    LO feedthrough and antenna leakage
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/coil.spice
.include ../circuits/lna_core.spice
.include ../circuits/gilbert.spice
.include ../circuits/bias.spice
.include ../circuits/if_buffer.spice
.include ../circuits/diplexer_in.spice
.include ../circuits/diplexer_out.spice
.include ../circuits/if_return.spice
.include ../circuits/lna.spice
.include ../circuits/mixer.spice
.include ../circuits/receiver.spice
.include ../circuits/nevrflx.spice
.include fixture.spice
.param vdd=1.2

* --- stimulus -----------------------------------------------------------------
* LO only, en rising at 10 ns. Mismatch draws come from the sample's seed.
* The quad's own feedthrough is read at the mixer output (mif), ahead of
* if_return and the IF pass.
vsup    vdd    0      {vdd}
vctl    ctl    0      pwl(0 0 10n 0 10.1n 1)
xen     ctl    vdd    en     en_source
vemf    emf    0      dc 0
xant    emf    0      rf_p rf_n balun
xlo     lo_p   lo_n   lo_source
xdut    rf_p rf_n lo_p lo_n if_p if_n en vdd 0 nevrflx
xload   if_p   if_n   if_load

* leak runs at tt only, where the fast start ends about 0.31 us after en,
* so the last 100 ns, 0.4 to 0.5 us, start about 0.08 us after it. post.py
* refuses a record whose fast start has not ended 50 ns before the window.
* Steps and trtol as in conv. Sample 1 reads within 0.06 dB of a 0.8 us
* run at 10 ps (doc/notes/ci-time-records.md).
.options method=gear reltol=1e-4 trtol=20
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(xdut.xrx.mif_p) v(xdut.xrx.mif_n) v(vdd) v(xdut.xrx.fast)
tran 20p 500n 0 20p
let vifd = v(if_p) - v(if_n)
let vant = v(rf_p) - v(rf_n)
let vmif = v(xdut.xrx.mif_p) - v(xdut.xrx.mif_n)
let vfast = v(xdut.xrx.fast)/v(vdd)
wrdata leak.dat vifd vant vmif vfast
.endc
.end
