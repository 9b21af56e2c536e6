* sweep: differential dc transfer of the lna devices at their bias
* ============================================================================
* sweep.sp    lna drain current against differential gate voltage
* ============================================================================
* The gates are moved apart about vb_lna, which is their dc voltage in the
* receiver. Drains sit at vdd as they do through the tank coils.

vsup    vdd       0        {vdd}
vctl    ctl       0        dc 1
xen     ctl       vdd      en        en_source
xbias   vdd 0 en vb_lna vcas vb_mix vlo_cm vb_buf fast  bias
vdiff   diff      0        dc 0
e_p     gate_p    vb_lna   diff 0  0.5
e_n     gate_n    vb_lna   diff 0 -0.5
xcore   gate_p gate_n deg_p deg_n drain_p drain_n vcas 0  lna_core
vd_p    vdd       drain_p  0
vd_n    vdd       drain_n  0

* --- degeneration, as in lna ------------------------------------------------
xl_s_p  deg_p     src_cm   coil  l=1.5n  f0=900e6
xl_s_n  deg_n     src_cm   coil  l=1.5n  f0=900e6
xl_cm   src_cm    0        coil  l=15n   f0=200e6

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vdiff -0.2 0.2 2m
let id_diff = i(vd_p) - i(vd_n)
wrdata sweep.dat id_diff
.endc
