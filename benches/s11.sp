* s11: input reflection at the antenna port, quad balanced
* ============================================================================
* s11.sp    antenna port reflection, 880 to 920 MHz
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
* A 100 ohm source of EMF 1 gives S11 = 2 v(port) - 1.
vsup    vdd    0      {vdd}
vctl    ctl    0      dc 1
xen     ctl    vdd    en     en_source
vemf    emf    0      dc 0 ac 1
xant    emf    0      rf_p rf_n balun
xlo     lo_p   lo_n   lo_source amp=0
xdut    rf_p rf_n lo_p lo_n if_p if_n en vdd 0 nevrflx
xload   if_p   if_n   if_load

.control
ac lin 41 880meg 920meg
let s11 = 2*(v(rf_p)-v(rf_n))/v(emf) - 1
let s11_mag = db(s11)
meas ac s11_db max s11_mag
meas ac s11_min min s11_mag
echo "s11_db = $&s11_db"
echo "s11_best_db = $&s11_min"
.endc
.end
