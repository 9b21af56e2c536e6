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

* The fast start ends within 0.5 us of en, so the last 100 ns start 0.2 us
* after it.
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(xdut.xrx.mif_p) v(xdut.xrx.mif_n)
tran 10p 800n 0 10p
let vifd = v(if_p) - v(if_n)
let vant = v(rf_p) - v(rf_n)
let vmif = v(xdut.xrx.mif_p) - v(xdut.xrx.mif_n)
wrdata leak.dat vifd vant vmif
.endc
.end
