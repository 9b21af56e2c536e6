* selectivity: wanted, image and antenna IF tones together, 800 MHz LO
* ============================================================================
* selectivity.sp    image and IF rejection in one transient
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

* --- frequency plan -----------------------------------------------------------
* The 300 ns window has bins of 10/3 MHz. An exact image, an exact 100 MHz
* antenna tone and a 900 MHz wanted tone would all fall on 100 MHz at the
* IF pins, so only the antenna tone is exact, because both of its traps
* are narrow. The wanted tones at 893.33 and 913.33 MHz give the
* conversion gain at 93.33 and 113.33 MHz, and post.py interpolates it in
* dB to the IF of each unwanted line. The image tone is 6.67 MHz below
* 700 MHz. The IF lines are two bins apart for the Hann taper of post.py,
* which keeps the skirts of the settling wanted lines off the weak ones.
*
*   tone           RF (MHz)   IF line (MHz)
*   wanted low     893.333     93.333
*   antenna IF     100.000    100.000
*   image          693.333    106.667
*   wanted high    913.333    113.333
*
* No third-order product of the tones at the LNA or the mixer input falls
* on the antenna or the image line. The IF output's cubic puts the wanted
* pair and the image line on the antenna line, about 45 dB below it at
* 40 dB of IF rejection.
.param fbin={10e6/3}
.param f_low={900e6-2*fbin}
.param f_high={900e6+4*fbin}
.param f_if=100e6
.param f_image={700e6-2*fbin}

* --- stimulus -----------------------------------------------------------------
* -50 dBm available in 100 ohm for each tone, the conv level. The receiver
* starts powered down with the LO running, and en rises at 10 ns.
.param emf_peak=2.8284m
.param tstop=1000n
vsup    vdd    0      {vdd}
vctl    ctl    0      pwl(0 0 10n 0 10.1n 1)
xen     ctl    vdd    en     en_source
v_low   emf    e1     sin(0 {emf_peak} {f_low})
v_high  e1     e2     sin(0 {emf_peak} {f_high})
v_if    e2     e3     sin(0 {emf_peak} {f_if})
v_image e3     0      sin(0 {emf_peak} {f_image})
xant    emf    0      rf_p rf_n balun
xlo     lo_p   lo_n   lo_source
xdut    rf_p rf_n lo_p lo_n if_p if_n en vdd 0 nevrflx
xload   if_p   if_n   if_load

* Window 0.7 to 1.0 us, 0.23 us after the latest fast start. The same
* figures from 0.6 to 0.9 us are printed as the settling check.
.param wstart={tstop-300n}
.csparam tstop={tstop}
.csparam wstart={wstart}
.options method=gear reltol=1e-4 trtol=20
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(if_p) v(if_n) v(emf) v(vdd) i(vsup) v(xdut.xrx.xlna.gate_p) v(xdut.xrx.xlna.gate_n)
tran 20p $&tstop 0 20p

* supply power over the window
let psup = -i(vsup)*v(vdd)
meas tran psup_avg avg psup from=$&wstart to=$&tstop
let supply_mw = psup_avg*1000
echo "supply_mw = $&supply_mw"

let vif = v(if_p) - v(if_n)
let vemf = v(emf)
let vgate_p = v(xdut.xrx.xlna.gate_p)
let vgate_n = v(xdut.xrx.xlna.gate_n)
wrdata selectivity.dat vif vemf vgate_p vgate_n
.endc
.end
