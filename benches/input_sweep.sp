* input_sweep: LNA noise figure and S11 from 850 to 950 MHz, quad balanced
* ============================================================================
* input_sweep.sp    noise figure and S11 traces for the datasheet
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
* As nf.sp and s11.sp: silent LO, noise at the mixer RF input, and a
* 100 ohm source of EMF 1, so that S11 = 2 v(port) - 1.
vsup    vdd    0      {vdd}
vctl    ctl    0      dc 1
xen     ctl    vdd    en     en_source
vemf    emf    0      dc 0 ac 1
xant    emf    0      rf_p rf_n balun
xlo     lo_p   lo_n   lo_source amp=0
xdut    rf_p rf_n lo_p lo_n if_p if_n en vdd 0 nevrflx
xload   if_p   if_n   if_load

* 1 MHz steps, so that 880 to 920 MHz falls on the 41 points of s11.sp
.control
set wr_singlescale
set wr_vecnames

* noise figure
noise v(xdut.xrx.rfm_p, xdut.xrx.rfm_n) vemf lin 101 850meg 950meg
setplot noise1
let source = 4*1.380649e-23*290*100
let nf_db = 10*log10(1 + inoise_spectrum^2/source)
wrdata nf_sweep.dat nf_db
let nf_900 = nf_db[50]
let nf_max = vecmax(nf_db)
echo "nf_900_db = $&nf_900"
echo "nf_max_db = $&nf_max"

* input reflection
ac lin 101 850meg 950meg
let s11_mag = db(2*(v(rf_p)-v(rf_n))/v(emf) - 1)
wrdata s11_sweep.dat s11_mag
meas ac s11_band max s11_mag from=880meg to=920meg
meas ac s11_best min s11_mag
echo "s11_band_db = $&s11_band"
echo "s11_best_db = $&s11_best"
.endc
.end
