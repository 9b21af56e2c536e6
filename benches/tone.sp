* tone: antenna tone at any frequency and level, 800 MHz LO
* ============================================================================
* tone.sp    conv bench with the tone frequency and level as parameters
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
* Available power pin_dbm in 100 ohm, so the EMF is sqrt(4 R P) rms. The
* defaults repeat conv.sp; --at ftone=... pin_dbm=... replaces them.
.param ftone=900e6
.param pin_dbm=-50
.param tstop=900n
.param emf_peak={sqrt(2*4*100*1e-3*pwr(10,pin_dbm/10))}
vsup    vdd    0      {vdd}
vctl    ctl    0      pwl(0 0 10n 0 10.1n 1)
xen     ctl    vdd    en     en_source
vemf    emf    0      sin(0 {emf_peak} {ftone})
xant    emf    0      rf_p rf_n balun
xlo     lo_p   lo_n   lo_source
xdut    rf_p rf_n lo_p lo_n if_p if_n en vdd 0 nevrflx
xload   if_p   if_n   if_load

* en, run length, step and window as conv.sp. 100 ns holds whole periods
* of 100, 700, 800, 850 and 900 MHz.
.csparam tstop={tstop}
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(if_p) v(if_n) v(emf) v(xdut.xrx.xlna.gate_p) v(xdut.xrx.xlna.gate_n)
tran 10p $&tstop 0 10p
let vif = v(if_p) - v(if_n)
let vemf = v(emf)
let vgate_p = v(xdut.xrx.xlna.gate_p)
let vgate_n = v(xdut.xrx.xlna.gate_n)
wrdata tone.dat vif vemf vgate_p vgate_n
.endc
.end
