* startup: supply ramp over 50 us, LO static
* ============================================================================
* startup.sp    bias start-up on a slow supply ramp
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
vemf    emf    0      dc 0
xant    emf    0      rf_p rf_n balun
xlo     lo_p   lo_n   lo_static state=1
xdut    rf_p rf_n lo_p lo_n if_p if_n vdd 0 nevrflx
xload   if_p   if_n   if_load

.options method=gear reltol=1e-4
.control
save i(vsup) v(xdut.xrx.xbias.sense)
tran 10n 70u uic
meas tran isup avg i(vsup) from=65u to=70u
meas tran vsense avg v(xdut.xrx.xbias.sense) from=65u to=70u
let idd_ma = -isup*1000
let startup_gate_mv = vsense*1000
echo "startup_gate_mv = $&startup_gate_mv"

* The start-up device is read by its gate, the sense net, because an
* extracted bias renumbers its devices. Below 150 mV it is off by several
* decades. The supply current counts as a started bias only once the
* start-up device is off, so one that never lets go leaves idd_ma unmeasured.
if startup_gate_mv < 150
  echo "idd_ma = $&idd_ma"
else
  echo "start-up device still on, gate at $&startup_gate_mv mV"
end
.endc
.end
