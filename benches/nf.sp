* nf: LNA noise figure at 900 MHz, quad balanced
* ============================================================================
* nf.sp    LNA noise figure, quad balanced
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
* The LO source is silent, so the quad is balanced and passes no
* differential return. Output taken at the mixer RF input.
vsup    vdd    0      {vdd}
vctl    ctl    0      dc 1
xen     ctl    vdd    en     en_source
vemf    emf    0      dc 0 ac 1
xant    emf    0      rf_p rf_n balun
xlo     lo_p   lo_n   lo_source amp=0
xdut    rf_p rf_n lo_p lo_n if_p if_n en vdd 0 nevrflx
xload   if_p   if_n   if_load

.control
noise v(xdut.xrx.rfm_p, xdut.xrx.rfm_n) vemf lin 1 900meg 900meg
setplot noise1
* inoise holds every noise but the source's, so the source's own 290 K
* noise of 100 ohm differential is added here
let source = 4*1.380649e-23*290*100
let nf_db = 10*log10(1 + inoise_spectrum^2/source)
echo "nf_db = $&nf_db"
.endc
.end
