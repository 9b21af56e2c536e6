* ============================================================================
* bias.spice    constant-gm reference with start-up, power-down and timer
* ============================================================================

.subckt bias vdd vss en vb_lna vcas vb_mix vlo_cm vb_buf fast

* --- enable -----------------------------------------------------------------
* en reaches these two gates and its keeper only. enb and enable run inside
* the cell. The input inverter is long, so that an en held at 0.3 vdd draws
* little through it. The keeper holds an open en at vss, which powers the
* receiver down, and lets go once a driver takes en past the threshold.
xmn_en_pd   en      enb     vss    vss  sg13_lv_nmos w=0.3u l=4u    ng=1   $ weak keeper, W/L 0.075
xmp_en_a    enb     en      vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ twice the NMOS, threshold as before
xmn_en_a    enb     en      vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ half the crowbar of a 1 um finger
xmp_en_b    enable  enb     vdd    vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
xmn_en_b    enable  enb     vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1

* --- core -------------------------------------------------------------------
* Every PMOS finger below is one 4u x 1u unit of the same mirror row. At tt a
* unit carries 4.96 uA.
xmp_core_a  ncore   pgate   vdd    vdd  sg13_lv_pmos w=32u  l=1u    ng=8   $ 8 units, 39.7 uA per branch
xmp_core_b  pgate   pgate   vdd    vdd  sg13_lv_pmos w=32u  l=1u    ng=8   $ 8 units, diode of the mirror
xmn_core_a  ncore   ncore   vss    vss  sg13_lv_nmos w=20u  l=2u    ng=2   $ long L against DIBL, supply rejection
xmn_core_b  pgate   ncore   nres   vss  sg13_lv_nmos w=160u l=2u    ng=16  $ K = 8, 0.12 V across the resistor
xr_core     nres    nret    vss         rppd         w=2u   l=24u   b=0    $ 3.1 kohm sets the unit current
xmn_core_on nret    enable  vss    vss  sg13_lv_nmos w=100u l=0.13u ng=10  $ 0.2 % of the drop, cuts the leak path

* --- start-up ---------------------------------------------------------------
* sense sits near vss once the core runs, so xmstart is off and leaks only.
* The pull-up is gated by enb, so that it draws nothing in power-down.
xmsense_up  sense   enb     vdd    vdd  sg13_lv_pmos w=0.3u l=10u   ng=1   $ weak pull-up, 1 uA
xmsense_dn  sense   ncore   vss    vss  sg13_lv_nmos w=10u  l=2u    ng=1   $ one core finger, overpowers the pull-up
xmstart     pgate   sense   vss    vss  sg13_lv_nmos w=1u   l=0.5u  ng=1   $ pulls the mirror on, low leakage

* --- power-down -------------------------------------------------------------
* With en low the mirror gate goes to vdd, the core and sense nodes and
* every output to vss. Each switch is off while en is high. xmn_core_on
* opens the return of xr_core, because xmn_core_b otherwise leaks from the
* raised pgate into the resistor (2.6 uA at ff_hot_high).
xmp_off     pgate   enable  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xmn_off_c   ncore   enb     vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xmn_off_s   sense   enb     vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xmn_off_l   vb_lna  enb     vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xmn_off_k   vcas    enb     vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xmn_off_m   vb_mix  enb     vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xmn_off_o   vlo_cm  enb     vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xmn_off_b   vb_buf  enb     vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1

* --- LNA --------------------------------------------------------------------
* xmr_lna runs at 3.4 units a finger, above the LNA's own density, because
* the LNA CS device sits below its Vds and its cascode takes about 7 % of
* its gm. Each half then has 42 mS or more where the rppd is wcs.
xmp_lna     vb_lna  pgate   vdd    vdd  sg13_lv_pmos w=108u l=1u    ng=27  $ 27 units, 134 uA
xmr_lna     vb_lna  vb_lna  vss    vss  sg13_lv_nmos w=40u  l=0.13u ng=8   $ 8 LNA fingers

* vcas is one cascode Vgs above one CS Vgs. Both replicas run at a quarter
* of their LNA densities, and xmp_cas is a wide device at an eighth of the
* unit density, whose lower Vdsat keeps it in saturation at the slow cold
* corner. The LNA CS device then sits below the Vds of xmr_lna, which the
* LNA replica ratio allows for.
xmn_cas_d   pcas    ncore   vss    vss  sg13_lv_nmos w=10u  l=2u    ng=1   $ one core finger, 19.8 uA
xmp_cas_d   pcas    pcas    vdd    vdd  sg13_lv_pmos w=64u  l=0.5u  ng=16
xmp_cas     vcas    pcas    vdd    vdd  sg13_lv_pmos w=64u  l=0.5u  ng=16
xmr_cas     vcas    vcas    ncas   vss  sg13_lv_nmos w=20u  l=0.13u ng=4   $ cascode fingers, with body effect
xmr_casb    ncas    ncas    vss    vss  sg13_lv_nmos w=40u  l=0.13u ng=8   $ CS fingers

* --- mixer ------------------------------------------------------------------
* Two fingers of the RF device, 10 % wider. vlo_cm holds the RF pair well
* above the diode's Vds, and the wider diode takes back the current that its
* DIBL adds.
xmp_mix     vb_mix  pgate   vdd    vdd  sg13_lv_pmos w=60u  l=1u    ng=15  $ 15 units, 74 uA
xmr_mix     vb_mix  vb_mix  vss    vss  sg13_lv_nmos w=11u  l=0.13u ng=2   $ 2 of 24 RF fingers, 5.5 um each

* vlo_cm hangs from vdd through a scaled copy of the mixer load, so that it
* falls with the load drop and with the supply. The copy runs at one RF
* finger, enough for the LO interface's 2 pF coupling caps. Its drop is
* close to the load's own (0.37 V at tt), which keeps the RF pair in
* saturation with the quad balanced and the quad in either static state.
* The sink has a diode of its own, since vb_mix charges the RF gate islands
* for most of the fast start.
xmp_lo      vb_lo   pgate   vdd    vdd  sg13_lv_pmos w=16u  l=1u    ng=4   $ 4 units, 19.8 uA
xmr_lo      vb_lo   vb_lo   vss    vss  sg13_lv_nmos w=2.5u l=0.13u ng=1   $ half an RF finger at its density
xmp_lo_on   nlo     enb     vdd    vdd  sg13_lv_pmos w=40u  l=0.13u ng=20  $ supply switch, 50 ohm
xr_lo       nlo     vlo_cm  vss         rppd         w=0.5u l=14.4u  b=0    $ 7.5 kohm, vlo_cm 0.83 V at tt
xmn_lo      vlo_cm  vb_lo   vss    vss  sg13_lv_nmos w=5u   l=0.13u ng=2   $ one RF finger, 50 uA at tt

* --- IF buffer --------------------------------------------------------------
* The sinks sit about 0.1 V above this diode, which adds 5 % to their current.
xmp_buf     vb_buf  pgate   vdd    vdd  sg13_lv_pmos w=24u  l=1u    ng=6   $ 6 units, 29.8 uA
xmr_buf     vb_buf  vb_buf  vss    vss  sg13_lv_nmos w=2u   l=0.26u ng=1   $ one sink finger, 38 in each sink

* --- fast start -------------------------------------------------------------
* fast is high from en rising until one mirror unit has charged the timer to
* the threshold of the first sense inverter. xmn_tim_s holds the timer in
* reset while sense is high, so that it counts only once the core runs. On
* a slow supply ramp with en high the mirror would otherwise charge the
* timer before the core is up.
xmp_tim     tim     pgate   vdd    vdd  sg13_lv_pmos w=4u   l=1u    ng=1   $ 1 unit
xmn_tim     tim     enb     vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ reset while en is low
xmn_tim_s   tim     sense   vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ as the reset, sense swings rail to rail
xc_tim_a    tim     vss     cap_cmim w=31.1u l=31.1u                       $ 2 x 1.45 pF, fast falls at 0.30 us at tt, 0.45 us at ss_cold
xc_tim_b    tim     vss     cap_cmim w=31.1u l=31.1u
xmp_tim_a   tim_a   tim     vdd    vdd  sg13_lv_pmos w=1u   l=1u    ng=1   $ long L limits the current of the slow edge
xmn_tim_a   tim_a   tim     vss    vss  sg13_lv_nmos w=1u   l=1u    ng=1
xmp_tim_b   tim_b   tim_a   vdd    vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
xmn_tim_b   tim_b   tim_a   vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1

* fast = NOR(tim_b, enb)
xmp_fast_a  fast_m  enb     vdd    vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
xmp_fast_b  fast    tim_b   fast_m vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
xmn_fast_a  fast    enb     vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xmn_fast_b  fast    tim_b   vss    vss  sg13_lv_nmos w=0.3u l=2u    ng=1   $ slow fall, so the switch charge returns to the replicas

* --- boost ------------------------------------------------------------------
* For the first part of the fast start each replica gets a copy of its own
* source and diode, so its voltage stays close and it charges its island
* twice as fast. The boost ends when the timer passes a low threshold
* (about 0.3 vdd), so the islands settle on the replicas alone, with the
* switches still closed, before fast falls. The timer's unit is not boosted.
xmp_bst_a   bst_i   tim     vdd    vdd  sg13_lv_pmos w=0.3u l=2u    ng=1   $ weak pull-up, low threshold
xmn_bst_a   bst_i   tim     vss    vss  sg13_lv_nmos w=4u   l=0.5u  ng=1
xmp_bst_b   bst_n   bst_i   vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ boost_n = NAND(bst_i, enable)
xmp_bst_c   bst_n   enable  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xmn_bst_b   bst_n   bst_i   bst_m  vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xmn_bst_c   bst_m   enable  vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xmp_bst_d   bst     bst_n   vdd    vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
xmn_bst_d   bst     bst_n   vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1

xms_lna_fp  slna_f  bst_n   vdd    vdd  sg13_lv_pmos w=20u  l=0.13u ng=4   $ source switch, full Vsg
xmp_lna_f   vb_lna  pgate   slna_f vdd  sg13_lv_pmos w=108u l=1u    ng=27  $ copy of xmp_lna
xmr_lna_f   vb_lna  vb_lna  slna_n vss  sg13_lv_nmos w=40u  l=0.13u ng=8   $ copy of xmr_lna
xms_lna_fn  slna_n  bst     vss    vss  sg13_lv_nmos w=20u  l=0.13u ng=4   $ source switch, full Vgs

xms_mix_fp  smix_f  bst_n   vdd    vdd  sg13_lv_pmos w=10u  l=0.13u ng=2
xmp_mix_f   vb_mix  pgate   smix_f vdd  sg13_lv_pmos w=60u  l=1u    ng=15  $ copy of xmp_mix
xmr_mix_f   vb_mix  vb_mix  smix_n vss  sg13_lv_nmos w=11u  l=0.13u ng=2   $ copy of xmr_mix
xms_mix_fn  smix_n  bst     vss    vss  sg13_lv_nmos w=10u  l=0.13u ng=2

xms_cas_fp  scas_f  bst_n   vdd    vdd  sg13_lv_pmos w=8u   l=0.13u ng=2
xmp_cas_f   vcas    pcas    scas_f vdd  sg13_lv_pmos w=192u l=0.5u  ng=48  $ three copies of xmp_cas
xmr_cas_f   vcas    vcas    ncas_f vss  sg13_lv_nmos w=60u  l=0.13u ng=12  $ three copies of xmr_cas
xmr_casb_f  ncas_f  ncas_f  scas_n vss  sg13_lv_nmos w=120u l=0.13u ng=24  $ three copies of xmr_casb
xms_cas_fn  scas_n  bst     vss    vss  sg13_lv_nmos w=8u   l=0.13u ng=2

* vlo_cm copy at nine times the current and a ninth of the resistor
xms_lo_fp   nlo_f   bst_n   vdd    vdd  sg13_lv_pmos w=20u  l=0.13u ng=4
xr_lo_f     nlo_f   vlo_cm  vss         rppd         w=4.5u l=14.4u  b=0   $ a ninth of xr_lo
xmn_lo_f    vlo_cm  vb_lo   slo_n  vss  sg13_lv_nmos w=45u  l=0.13u ng=18  $ nine copies of xmn_lo
xms_lo_fn   slo_n   bst     vss    vss  sg13_lv_nmos w=20u  l=0.13u ng=4

* --- decoupling -------------------------------------------------------------
xc_lna      vb_lna  vss     cap_cmim w=30u l=30u                           $ 1.35 pF, replica noise filter
xc_cas      vcas    vss     cap_cmim w=30u l=30u                           $ 1.35 pF, 16 MHz pole with 7.2 kohm
xc_mix      vb_mix  vss     cap_cmim w=30u l=30u                           $ 1.35 pF, replica noise filter
xc_lo       vlo_cm  vss     cap_cmim w=30u l=30u                           $ 1.35 pF, returns LO common mode
xc_buf      vb_buf  vss     cap_cmim w=30u l=30u                           $ 1.35 pF, 37 MHz pole with 3.1 kohm

.ends bias
