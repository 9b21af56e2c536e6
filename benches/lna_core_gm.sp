* lna_core: transconductance of each LNA half in the receiver
* ============================================================================
* lna_core_gm.sp    gm of each half at the bias cell's current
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
* The core sits in the receiver, biased by the bias cell at the corner and
* loaded by its degeneration coils, gate bias and diplexer_out. The antenna
* source drives the gates, and the LO source is silent, so the quad is
* balanced and the differential loop is open. At 10 MHz the capacitive
* currents of the device are below 0.2 % of gm, so the source current over
* Vgs is gm.
vsup    vdd    0      {vdd}
vctl    ctl    0      dc 1
xen     ctl    vdd    en     en_source
vemf    emf    0      dc 0 ac 1
xant    emf    0      rf_p rf_n balun
xlo     lo_p   lo_n   lo_source amp=0
xdut    rf_p rf_n lo_p lo_n if_p if_n en vdd 0 nevrflx
xload   if_p   if_n   if_load

.control
op
let id_ma_p = 1000*i(l.xdut.xrx.xlna.xl_s_p.lcoil)
let id_ma_n = 1000*i(l.xdut.xrx.xlna.xl_s_n.lcoil)
echo "id_ma = $&id_ma_p"
echo "id_ma = $&id_ma_n"

ac lin 1 10meg 10meg
let vgs_p = v(xdut.xrx.xlna.gate_p) - v(xdut.xrx.xlna.deg_p)
let vgs_n = v(xdut.xrx.xlna.gate_n) - v(xdut.xrx.xlna.deg_n)
let gm_ms_p = 1000*mag(i(l.xdut.xrx.xlna.xl_s_p.lcoil)/vgs_p)
let gm_ms_n = 1000*mag(i(l.xdut.xrx.xlna.xl_s_n.lcoil)/vgs_n)
echo "gm_ms = $&gm_ms_p"
echo "gm_ms = $&gm_ms_n"
.endc
.end
