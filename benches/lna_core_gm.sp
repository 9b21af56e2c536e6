* lna_core: transconductance of each LNA half at 2.5 mA
* ============================================================================
* lna_core_gm.sp    gm of each half at its operating current
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../circuits/lna_core.spice
.param vdd=1.2

* The cascode gate is held at 0.95 V, near the bias's vcas, and the drains
* sit at the supply. The sources are grounded, as the coil is off the core.
vgate      gate       0          0
vcas       cas        0          0.95
vdrain_p   drain_p    0          {vdd}
vdrain_n   drain_n    0          {vdd}
xcore      gate gate 0 0 drain_p drain_n cas 0 lna_core

.control
dc vgate 0.30 0.70 1m
let id_p = -i(vdrain_p)
let id_n = -i(vdrain_n)
let gm_p = deriv(id_p)
let gm_n = deriv(id_n)

* --- each half at 2.5 mA ------------------------------------------------------
meas dc vgs_p when id_p=2.5m cross=1
meas dc vgs_n when id_n=2.5m cross=1
meas dc gm_at_p find gm_p at=$&vgs_p
meas dc gm_at_n find gm_n at=$&vgs_n

let gm_ms_p = 1000*gm_at_p
let gm_ms_n = 1000*gm_at_n
echo "gm_ms = $&gm_ms_p"
echo "gm_ms = $&gm_ms_n"
echo "vgs_v = $&vgs_p"
echo "vgs_v = $&vgs_n"
.endc
.end
