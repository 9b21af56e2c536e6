* ============================================================================
* bias.spice    constant-gm reference with start-up and replicas
* ============================================================================

.subckt bias vdd vss vb_lna vcas vb_mix vlo_cm vb_buf

* --- core -------------------------------------------------------------------
* Every PMOS finger below is one 4u x 1u unit of the same mirror row. At tt a
* unit carries 4.96 uA.
xmp_core_a  ncore   pgate   vdd    vdd  sg13_lv_pmos w=32u  l=1u    ng=8   $ 8 units, 39.7 uA per branch
xmp_core_b  pgate   pgate   vdd    vdd  sg13_lv_pmos w=32u  l=1u    ng=8   $ 8 units, diode of the mirror
xmn_core_a  ncore   ncore   vss    vss  sg13_lv_nmos w=20u  l=2u    ng=2   $ long L against DIBL, supply rejection
xmn_core_b  pgate   ncore   nres   vss  sg13_lv_nmos w=160u l=2u    ng=16  $ K = 8, 0.12 V across the resistor
xr_core     nres    vss     vss         rppd         w=2u   l=24u   b=0    $ 3.1 kohm sets the unit current

* --- start-up ---------------------------------------------------------------
* sense sits near vss once the core runs, so xmstart is off and leaks only.
xmsense_up  sense   vss     vdd    vdd  sg13_lv_pmos w=0.3u l=10u   ng=1   $ weak pull-up, 1 uA
xmsense_dn  sense   ncore   vss    vss  sg13_lv_nmos w=10u  l=2u    ng=1   $ one core finger, overpowers the pull-up
xmstart     pgate   sense   vss    vss  sg13_lv_nmos w=1u   l=0.5u  ng=1   $ pulls the mirror on, low leakage

* --- LNA --------------------------------------------------------------------
* xmr_lna runs at the density of the 240-finger LNA half, 2.1 units per finger,
* plus 18 % for the 9 mV that the LNA's shared source coil drops at DC.
* For an LNA half of N fingers, give xmp_lna 504/N units per replica finger.
xmp_lna     vb_lna  pgate   vdd    vdd  sg13_lv_pmos w=100u l=1u    ng=25  $ 25 units, 124 uA
xmr_lna     vb_lna  vb_lna  vss    vss  sg13_lv_nmos w=50u  l=0.13u ng=10  $ 10 LNA fingers, 2.5 mA / 24

* vcas is one cascode Vgs above one CS Vgs, so the LNA CS device sits at the
* Vds of xmr_lna at every corner. The cascode is half the CS width, so its
* replica finger runs at twice the CS density. This branch runs short of
* headroom at ss_cold, which lowers that Vds by about 20 mV there.
xmp_cas     vcas    pgate   vdd    vdd  sg13_lv_pmos w=16u  l=1u    ng=4   $ 4 units, two CS fingers
xmr_cas     vcas    vcas    ncas   vss  sg13_lv_nmos w=5u   l=0.13u ng=1   $ cascode finger at its density, with body effect
xmr_casb    ncas    ncas    vss    vss  sg13_lv_nmos w=10u  l=0.13u ng=2   $ two CS fingers

* --- mixer ------------------------------------------------------------------
* Two 5 um fingers of the RF device at its density. The diode's Vds is close
* to the RF device's average Vds with the LO running.
xmp_mix     vb_mix  pgate   vdd    vdd  sg13_lv_pmos w=60u  l=1u    ng=15  $ 15 units, 74 uA
xmr_mix     vb_mix  vb_mix  vss    vss  sg13_lv_nmos w=10u  l=0.13u ng=2   $ 2 of 24 RF fingers, 0.89 mA per device

* vlo_cm is a quad Vgs at the LO crossing plus about 0.27 V across xr_lo.
xmp_lo      vlo_cm  pgate   vdd    vdd  sg13_lv_pmos w=16u  l=1u    ng=4   $ 4 units, 19.8 uA
xmr_lo      vlo_cm  vlo_cm  nlo    vss  sg13_lv_nmos w=2u   l=0.13u ng=1   $ 1.8 x quad density (0.45 mA in 80 um), adds margin
xr_lo       nlo     vss     vss         rppd         w=0.5u l=27u   b=0    $ 0.27 V, RF pair Vds

* --- IF buffer --------------------------------------------------------------
* The sinks sit about 0.1 V above this diode, which adds 5 % to their current.
xmp_buf     vb_buf  pgate   vdd    vdd  sg13_lv_pmos w=24u  l=1u    ng=6   $ 6 units, 29.8 uA
xmr_buf     vb_buf  vb_buf  vss    vss  sg13_lv_nmos w=2u   l=0.26u ng=1   $ one sink finger, 38 in each sink

* --- decoupling -------------------------------------------------------------
xc_lna      vb_lna  vss     cap_cmim w=30u l=30u                           $ 1.35 pF, replica noise filter
xc_cas      vcas    vss     cap_cmim w=30u l=30u                           $ 1.35 pF, 16 MHz pole with 7.2 kohm
xc_mix      vb_mix  vss     cap_cmim w=30u l=30u                           $ 1.35 pF, replica noise filter
xc_lo       vlo_cm  vss     cap_cmim w=30u l=30u                           $ 1.35 pF, returns LO common mode, 18 kohm
xc_buf      vb_buf  vss     cap_cmim w=30u l=30u                           $ 1.35 pF, 37 MHz pole with 3.1 kohm

.ends bias
