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
* -50 dBm available in 100 ohm is 1 mV rms, so the EMF is 2 mV rms.
.param emf_peak=2.8284m
vsup    vdd    0      {vdd}
vemf    emf    0      sin(0 {emf_peak} 900meg)
xant    emf    0      rf_p rf_n balun
xlo     lo_p   lo_n   lo_source
xdut    rf_p rf_n lo_p lo_n if_p if_n vdd 0 nevrflx
xload   if_p   if_n   if_load

* After the LO starts, the mixer output moves the DC of the LNA gate
* through the IF branch, and the gate settles through its 52 kohm bias
* with about 1.3 us. The run is long enough for the last two windows to
* agree, and 10 ps steps keep its cost near that of a 400 ns run at 5 ps.
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(if_p) v(if_n) v(emf) v(vdd) i(vsup) v(xdut.xrx.xlna.gate_p) v(xdut.xrx.xlna.gate_n)
tran 10p 1600n 0 10p

* supply power over the FFT window
let psup = -i(vsup)*v(vdd)
meas tran psup_avg avg psup from=1500n to=1600n
let supply_mw = psup_avg*1000
echo "supply_mw = $&supply_mw"

* lna gate dc
meas tran gate_p avg v(xdut.xrx.xlna.gate_p) from=1500n to=1600n
meas tran gate_n avg v(xdut.xrx.xlna.gate_n) from=1500n to=1600n
echo "gate_p_v = $&gate_p"
echo "gate_n_v = $&gate_n"

* record for the fft
let vif = v(if_p) - v(if_n)
let vemf = v(emf)
wrdata conv.dat vif vemf
.endc
.end
