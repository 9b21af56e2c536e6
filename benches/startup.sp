* startup: supply ramp over 50 us, then three power-down pulses, LO static
* ============================================================================
* startup.sp    bias start-up, power-down and restart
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
* The run starts from zero volts everywhere (uic), so no operating point
* can pick the core's zero-current state for it.
vsup    vdd    0      pwl(0 0 50u {vdd})

* en follows the supply up, then goes low for 10 us three times. Each low
* interval is long enough for the gate islands to drain and the leakage to
* settle, and each high one for the restarted bias to settle. en sits at
* 0.3 vdd in the second low interval and at 0.7 vdd in the third high one,
* as a slow or weak driver would leave it.
vctl    ctl    0      pwl(0 1 70u 1 70.0001u 0 80u 0 80.0001u 1
+                         95u 1 95.0001u 0.3 105u 0.3 105.0001u 1
+                         120u 1 120.0001u 0 130u 0 130.0001u 0.7 145u 0.7)
xen     ctl    vdd    en     en_source
vemf    emf    0      dc 0
xant    emf    0      rf_p rf_n balun
xlo     lo_p   lo_n   lo_static state=1
xdut    rf_p rf_n lo_p lo_n if_p if_n en vdd 0 nevrflx
xload   if_p   if_n   if_load

* The start-up device is read by its gate, the sense net, because an
* extracted bias renumbers its devices.
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save i(vsup) v(vdd) v(ctl) v(xdut.xrx.xbias.sense)
tran 10n 145u uic
let isup = -i(vsup)
let vsup = v(vdd)
let vctl = v(ctl)
let vsense = v(xdut.xrx.xbias.sense)
wrdata startup.dat isup vsup vctl vsense
.endc
.end
