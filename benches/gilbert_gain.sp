* gilbert: static-state gain of the Gilbert cell in the receiver
* ============================================================================
* gilbert_gain.sp    gilbert gain at 100 MHz, one static LO state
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
* The cell sits in the mixer of the receiver, biased by the bias cell at
* the corner, with its 400 ohm loads and if_return, which feeds the LNA
* gates through diplexer_in. One static LO state is held through 50 ohm
* per side. The RF gates are driven by currents into the mixer input
* nodes, whose source impedance is diplexer_out's RF branch, and the
* antenna is terminated and silent.
vsup    vdd    0              {vdd}
vctl    ctl    0              dc 1
xen     ctl    vdd            en     en_source
vemf    emf    0              dc 0
xant    emf    0              rf_p rf_n balun
xlo     lo_p   lo_n           lo_static state=1
xdut    rf_p rf_n lo_p lo_n if_p if_n en vdd 0 nevrflx
xload   if_p   if_n           if_load
irf_p   0      xdut.xrx.rfm_p dc 0 ac  0.5m
irf_n   0      xdut.xrx.rfm_n dc 0 ac -0.5m

.control
op
let mif_cm_v = (v(xdut.xrx.mif_p) + v(xdut.xrx.mif_n))/2
echo "mif_cm_v = $&mif_cm_v"

ac lin 1 100meg 100meg
let gain_db = db((v(xdut.xrx.mif_p) - v(xdut.xrx.mif_n))/(v(xdut.xrx.rfm_p) - v(xdut.xrx.rfm_n)))
echo "gain_db = $&gain_db"
.endc
.end
