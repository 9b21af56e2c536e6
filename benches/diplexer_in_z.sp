* diplexer_in_z: branch impedances and IF loss of diplexer_in
* ============================================================================
* diplexer_in_z.sp    diplexer_in branch impedances and IF loss
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/coil.spice
.include ../circuits/diplexer_in.spice
.param vdd=1.2
.options num_threads=1

* Three copies of the block run in one .ac. Every figure is per half, from
* a differential drive. The impedance copies hold the gates at AC ground,
* and the RF branch (DC block and trap) is read at the gate coil input.

* --- RF branch impedance ----------------------------------------------------
vrf_p      rf_ant_p   0          dc 0  ac  0.5
vrf_n      rf_ant_n   0          dc 0  ac -0.5
vrf_gp     rf_gate_p  0          0
vrf_gn     rf_gate_n  0          0
rrf_rp     rf_ret_p   0          300
rrf_rn     rf_ret_n   0          300
xrf        rf_ant_p rf_ant_n rf_ret_p rf_ret_n rf_gate_p rf_gate_n 0 diplexer_in

* --- IF branch impedance ----------------------------------------------------
vif_p      if_ret_p   0          dc 0  ac  0.5
vif_n      if_ret_n   0          dc 0  ac -0.5
vif_gp     if_gate_p  0          0
vif_gn     if_gate_n  0          0
rif_ap     if_ant_p   0          50
rif_an     if_ant_n   0          50
xif        if_ant_p if_ant_n if_ret_p if_ret_n if_gate_p if_gate_n 0 diplexer_in

* --- IF branch loss ---------------------------------------------------------
* The return drives through 300 ohm per side. The gate load stands for the
* LNA input at 100 MHz (1.94 pF) and its 52 kohm bias resistor.
vls_p      ls_emf_p   0          dc 0  ac  0.5
vls_n      ls_emf_n   0          dc 0  ac -0.5
rls_sp     ls_emf_p   ls_ret_p   300
rls_sn     ls_emf_n   ls_ret_n   300
rls_ap     ls_ant_p   0          50
rls_an     ls_ant_n   0          50
xls_cp     ls_gate_p  0          cap_cmim  w=36u   l=36u
xls_cn     ls_gate_n  0          cap_cmim  w=36u   l=36u
xls_rp     ls_gate_p  0          0         rppd    w=0.5u  l=102u  b=0
xls_rn     ls_gate_n  0          0         rppd    w=0.5u  l=102u  b=0
xls        ls_ant_p ls_ant_n ls_ret_p ls_ret_n ls_gate_p ls_gate_n 0 diplexer_in

.control
ac lin 9 100meg 900meg

let rf_z  = mag((v(rf_ant_p,rf_ant_n) - v(xrf.coil_in_p,xrf.coil_in_n)) / (-2*i(vrf_p)))
let if_z  = mag(v(if_ret_p,if_ret_n) / (-2*i(vif_p)))
let if_tr = db(v(ls_gate_p,ls_gate_n) / v(ls_ret_p,ls_ret_n))

let rf_z100_ohm   = rf_z[0]
let rf_z900_ohm   = rf_z[8]
let if_z900_ohm   = if_z[8]
let if_loss100_db = -if_tr[0]
echo "rf_z100_ohm = $&rf_z100_ohm"
echo "rf_z900_ohm = $&rf_z900_ohm"
echo "if_z900_ohm = $&if_z900_ohm"
echo "if_loss100_db = $&if_loss100_db"
.endc
.end
