* gilbert: static-state gain of the Gilbert cell into its 400 ohm loads
* ============================================================================
* gilbert_gain.sp    gilbert gain at 100 MHz, one static LO state
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/gilbert.spice
.include fixture.spice
.param vdd=1.2

* --- bias replicas -------------------------------------------------------------
* The two legs of bias that serve the mixer, fed by ideal currents in place
* of its PMOS mirror, so that the RF pair runs at 0.89 mA per device at every
* corner.
vsup    vdd     0       {vdd}
ib_mix  vdd     vb_mix  74.4u
xmr_mix vb_mix  vb_mix  0       0    sg13_lv_nmos  w=10u   l=0.13u  ng=2
ib_lo   vdd     vlo_cm  19.8u
xmr_lo  vlo_cm  vlo_cm  nlo     0    sg13_lv_nmos  w=2u    l=0.13u  ng=1
xr_lo   nlo     0       0            rppd          w=0.5u  l=27u    b=0

* --- lo, one static state ------------------------------------------------------
xrlo_p  vlo_cm  lo_p    0            rppd          w=1u    l=11.3u  b=0
xrlo_n  vlo_cm  lo_n    0            rppd          w=1u    l=11.3u  b=0
xlo     lo_p    lo_n    lo_static    state=1

* --- rf drive ------------------------------------------------------------------
vrf_p   rf_p    vb_mix  dc 0  ac  0.5
vrf_n   rf_n    vb_mix  dc 0  ac -0.5

* --- cell and loads ------------------------------------------------------------
xdut    rf_p rf_n lo_p lo_n if_p if_n 0  gilbert
vload   vdd     vdd_l   0
xrl_p   vdd_l   if_p    0            rppd          w=4u    l=5.9u   b=0
xrl_n   vdd_l   if_n    0            rppd          w=4u    l=5.9u   b=0

.control
op
let id_ma = 500*i(vload)
echo "id_ma = $&id_ma"

ac lin 1 100meg 100meg
let gain_db = db((v(if_p) - v(if_n))/(v(rf_p) - v(rf_n)))
echo "gain_db = $&gain_db"
.endc
.end
