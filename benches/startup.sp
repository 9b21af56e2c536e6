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
save i(vsup) @n.xdut.xrx.xbias.xmstart.nsg13_lv_nmos[ids]
tran 10n 70u uic
meas tran isup avg i(vsup) from=65u to=70u
meas tran istart avg @n.xdut.xrx.xbias.xmstart.nsg13_lv_nmos[ids] from=65u to=70u
let idd_ma = -isup*1000
let startup_ua = abs(istart)*1e6
echo "startup_ua = $&startup_ua"

* The supply current counts as a started bias only once the start-up
* device is off, so a start-up that never lets go leaves idd_ma unmeasured.
if startup_ua < 1
  echo "idd_ma = $&idd_ma"
else
  echo "start-up device still conducts $&startup_ua uA"
end
.endc
.end
