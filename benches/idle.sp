* idle: no-input transient after a kick, LO running
* ============================================================================
* idle.sp    kicked idle transient, IF lines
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
* A 1 ns kick at 20 ns, differential from the antenna source and common
* mode at the balun centre tap, then no input. A stable loop lets it
* die out; the largest line of the last 100 ns is reported.
vsup    vdd    0      {vdd}
vemf    emf    0      pulse(0 20m 20n 100p 100p 0.8n 1)
vkick   kick   0      pulse(0 20m 20n 100p 100p 0.8n 1)
xant    emf    kick   rf_p rf_n balun
xlo     lo_p   lo_n   lo_source
xdut    rf_p rf_n lo_p lo_n if_p if_n vdd 0 nevrflx
xload   if_p   if_n   if_load

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(if_p) v(if_n)
tran 5p 400n 0 5p
let vifd = v(if_p) - v(if_n)
let vifc = (v(if_p) + v(if_n))/2
wrdata idle.dat vifd vifc
.endc
.end
