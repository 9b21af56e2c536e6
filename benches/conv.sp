* conv: down-conversion of a -50 dBm 900 MHz tone, 800 MHz LO
* ============================================================================
* conv.sp    down-conversion transient, gain and supply power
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
* -50 dBm available in 100 ohm is 1 mV rms, so the EMF is 2 mV rms. The
* receiver starts powered down with the LO running, and en rises at 10 ns.
.param emf_peak=2.8284m
.param tstop=900n
vsup    vdd    0      {vdd}
vctl    ctl    0      pwl(0 0 10n 0 10.1n 1)
xen     ctl    vdd    en     en_source
vemf    emf    0      sin(0 {emf_peak} 900meg)
xant    emf    0      rf_p rf_n balun
xlo     lo_p   lo_n   lo_source
xdut    rf_p rf_n lo_p lo_n if_p if_n en vdd 0 nevrflx
xload   if_p   if_n   if_load

* The fast start ends within 0.5 us of en at every corner and crossing, so
* the two windows of 0.7 to 0.9 us start 0.2 us after it. gate_drift_mv
* shows the gate islands in every run, and tstop=5u (make settle) gives
* the long record.
.csparam tstop={tstop}
.csparam wstart={tstop-100n}
* Steps of at most 20 ps with trtol=20 cost two thirds of the CPU time of
* 10 ps steps and give 0.04 dB less gain at tt, with the same supply,
* fast start and wake-up (doc/notes/ci-time-records.md).
.options method=gear reltol=1e-4 trtol=20
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(if_p) v(if_n) v(emf) v(en) v(vdd) i(vsup) v(xdut.xrx.xlna.gate_p) v(xdut.xrx.xlna.gate_n) v(xdut.xrx.fast)
tran 20p $&tstop 0 20p

* supply power over the FFT window
let psup = -i(vsup)*v(vdd)
meas tran psup_avg avg psup from=$&wstart to=$&tstop
let supply_mw = psup_avg*1000
echo "supply_mw = $&supply_mw"

* lna gate dc
meas tran gate_p avg v(xdut.xrx.xlna.gate_p) from=$&wstart to=$&tstop
meas tran gate_n avg v(xdut.xrx.xlna.gate_n) from=$&wstart to=$&tstop
echo "gate_p_v = $&gate_p"
echo "gate_n_v = $&gate_n"

* fast start, from en to the fall of fast, each through half the supply
let ven = v(en)/v(vdd)
let vfast = v(xdut.xrx.fast)/v(vdd)
meas tran t_en when ven=0.5 rise=1
meas tran t_fast when vfast=0.5 fall=1
let fast_us = (t_fast - t_en)*1e6
echo "fast_us = $&fast_us"

* record for the fft, the wake-up and the gate drift
let vif = v(if_p) - v(if_n)
let vemf = v(emf)
let vgate_p = v(xdut.xrx.xlna.gate_p)
let vgate_n = v(xdut.xrx.xlna.gate_n)
wrdata conv.dat vif vemf ven vgate_p vgate_n
.endc
.end
