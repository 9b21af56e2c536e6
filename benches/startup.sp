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
* settle, and each high one for the restarted bias to settle.
vctl    ctl    0      pwl(0 1 70u 1 70.0001u 0 80u 0 80.0001u 1
+                         95u 1 95.0001u 0 105u 0 105.0001u 1
+                         120u 1 120.0001u 0 130u 0 130.0001u 1)
xen     ctl    vdd    en     en_source
vemf    emf    0      dc 0
xant    emf    0      rf_p rf_n balun
xlo     lo_p   lo_n   lo_static state=1
xdut    rf_p rf_n lo_p lo_n if_p if_n en vdd 0 nevrflx
xload   if_p   if_n   if_load

.options method=gear reltol=1e-4
.control
save i(vsup) v(xdut.xrx.xbias.sense)
tran 10n 145u uic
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

* --- power-down and restart ---------------------------------------------------
* idd_off_na is the supply current over the last 2 us of each low interval.
* restart_pct compares the current over the last 5 us of each high interval
* with isup, the current after the supply ramp.
meas tran ioff1 avg i(vsup) from=78u to=80u
meas tran ioff2 avg i(vsup) from=103u to=105u
meas tran ioff3 avg i(vsup) from=128u to=130u
meas tran ion1 avg i(vsup) from=90u to=95u
meas tran ion2 avg i(vsup) from=115u to=120u
meas tran ion3 avg i(vsup) from=140u to=145u
let idd_off_na = -ioff1*1e9
echo "idd_off_na = $&idd_off_na"
let idd_off_na = -ioff2*1e9
echo "idd_off_na = $&idd_off_na"
let idd_off_na = -ioff3*1e9
echo "idd_off_na = $&idd_off_na"
let restart_pct = 100*abs(ion1 - isup)/abs(isup)
echo "restart_pct = $&restart_pct"
let restart_pct = 100*abs(ion2 - isup)/abs(isup)
echo "restart_pct = $&restart_pct"
let restart_pct = 100*abs(ion3 - isup)/abs(isup)
echo "restart_pct = $&restart_pct"
.endc
.end
