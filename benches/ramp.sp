* ramp: supply ramps of 5 us and 1 ms with en tied high, LO static
* ============================================================================
* ramp.sp    LNA gate settling after a slow supply ramp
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

* --- ramp case ----------------------------------------------------------------
* One receiver whose supply rises from zero over ramp, with en tied to the
* supply through en_source, no antenna input and the LO held static.
.subckt ramp_case ramp=5u
vsup    vdd    0      pwl(0 0 {ramp} {vdd})
vctl    ctl    0      dc 1
xen     ctl    vdd    en     en_source
vemf    emf    0      dc 0
xant    emf    0      rf_p rf_n balun
xlo     lo_p   lo_n   lo_static state=1
xdut    rf_p rf_n lo_p lo_n if_p if_n en vdd 0 nevrflx
xload   if_p   if_n   if_load
.ends ramp_case

* --- cases --------------------------------------------------------------------
* Each case has its own supply source, because vdd is not a global node.
xshort  ramp_case ramp=5u
xlong   ramp_case ramp=1m

* The run starts from zero volts everywhere (uic), as the startup bench
* does. It holds 20 us after the long ramp, twice the settling row's limit,
* and a step of at most 50 ns, which is fine enough for the 1 mV crossing
* while the static LO sets no breakpoints.
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(xshort.vdd) v(xshort.xdut.xrx.xlna.gate_p) v(xshort.xdut.xrx.xlna.gate_n)
+    v(xlong.vdd) v(xlong.xdut.xrx.xlna.gate_p) v(xlong.xdut.xrx.xlna.gate_n)
tran 50n 1020u uic
foreach case short long
  let vsup_{$case} = v(x{$case}.vdd)
  let vgate_p_{$case} = v(x{$case}.xdut.xrx.xlna.gate_p)
  let vgate_n_{$case} = v(x{$case}.xdut.xrx.xlna.gate_n)
end
wrdata ramp.dat vsup_short vgate_p_short vgate_n_short vsup_long vgate_p_long vgate_n_long
.endc
.end
