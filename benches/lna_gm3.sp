* lna_gm3: transconductance and third-order intercept of the LNA device
* ============================================================================
* lna_gm3.sp    gm, gm3 and VIP3 of one LNA half
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/coil.spice
.include ../circuits/lna_core.spice
.param vdd=1.2
.options num_threads=1

* The bias is the fixed Vgs of 0.4275 V that gives 2.5 mA per half at tt
* here. The cascode at vcas 0.95 V and drains at 1.161 V keep the CS
* device's Vds near its operating value of about 0.46 V through the sweep.
.param vgs_op=0.4275

* --- bias -------------------------------------------------------------------
vgs        gate       0          {vgs_op}
vcas       cas        0          0.95
vdrain_p   drain_p    0          1.161
vdrain_n   drain_n    0          1.161
xcore      gate gate 0 0 drain_p drain_n cas 0 lna_core

.control
let vop = @vgs[dc]
dc vgs 0.30 0.60 1m
let id = -i(vdrain_p)
let g1 = deriv(id)
let g3 = deriv(deriv(g1))

* VIP3 here is the two-tone intercept, sqrt(8*g1/|g3|) with g3 the third
* derivative of Id, the peak amplitude per tone at which the extrapolated
* fundamental meets the IM3 product. The single-tone form sqrt(24*g1/|g3|)
* meets the third harmonic instead and reads sqrt(3) higher.
let vip3 = sqrt(8*g1/abs(g3))

meas dc id_op   find id   at=$&vop
meas dc g1_op   find g1   at=$&vop
meas dc g3_op   find g3   at=$&vop
meas dc vip3_op find vip3 at=$&vop
let id_ma    = 1000*id_op
let gm_ms    = 1000*g1_op
let gm3_a_v3 = g3_op
let vip3_mv  = 1000*vip3_op
echo "id_ma = $&id_ma"
echo "gm_ms = $&gm_ms"
echo "gm3_a_v3 = $&gm3_a_v3"
echo "vip3_mv = $&vip3_mv"
.endc
.end
