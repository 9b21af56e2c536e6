* loop: reflex IF loop gain by double injection at the IF return
* ============================================================================
* loop.sp    reflex loop gain margin, static LO states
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

* --- loop case ----------------------------------------------------------------
* One receiver with the return broken between x (if_return output) and
* y (diplexer_in return input). Each case is built twice, once with
* voltage and once with current injection, so that one .ac gives both
* halves of the double injection. Injections are +-0.5 for a
* differential case and +0.5 on both lines for a common-mode case.
.subckt loop_case state=1 rct=25 vac_p=0 vac_n=0 iac_p=0 iac_n=0
vsup    vdd    0      {vdd}
vctl    ctl    0      dc 1
xen     ctl    vdd    en     en_source
vemf    emf    0      dc 0
xant    emf    0      rf_p rf_n balun rct={rct}
xlo     lo_p   lo_n   lo_static state={state}
xrx     rf_p rf_n lo_p lo_n if_p if_n x_p x_n y_p y_n en vdd 0 receiver
xload   if_p   if_n   if_load
vz_p    x_p    y_p    dc 0 ac {vac_p}
vz_n    x_n    y_n    dc 0 ac {vac_n}
iz_p    0      y_p    dc 0 ac {iac_p}
iz_n    0      y_n    dc 0 ac {iac_n}
.ends loop_case

* --- cases --------------------------------------------------------------------
* differential, lo state +1 and -1
xdm_a_v  loop_case state=1  vac_p=0.5 vac_n=-0.5
xdm_a_i  loop_case state=1  iac_p=0.5 iac_n=-0.5
xdm_b_v  loop_case state=-1 vac_p=0.5 vac_n=-0.5
xdm_b_i  loop_case state=-1 iac_p=0.5 iac_n=-0.5
* common mode, centre tap terminated (25 ohm) and open, both lo states
xcm_at_v loop_case state=1  vac_p=0.5 vac_n=0.5
xcm_at_i loop_case state=1  iac_p=0.5 iac_n=0.5
xcm_ao_v loop_case state=1  rct=1e12 vac_p=0.5 vac_n=0.5
xcm_ao_i loop_case state=1  rct=1e12 iac_p=0.5 iac_n=0.5
xcm_bt_v loop_case state=-1 vac_p=0.5 vac_n=0.5
xcm_bt_i loop_case state=-1 iac_p=0.5 iac_n=0.5
xcm_bo_v loop_case state=-1 rct=1e12 vac_p=0.5 vac_n=0.5
xcm_bo_i loop_case state=-1 rct=1e12 iac_p=0.5 iac_n=0.5

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 10g

* Tv = -v(x)/v(y) and Ti = -i(x)/i(y) give T = (Tv Ti - 1)/(Tv + Ti + 2),
* and the returned ratio is -T. The margin printed is -20 log10 of the
* largest |T| over the sweep, so it holds whatever the phase. Each case's
* |T| in dB is written to loop_CASE.dat.
foreach case dm_a dm_b
  let vx = v(x{$case}_v.x_p) - v(x{$case}_v.x_n)
  let vy = v(x{$case}_v.y_p) - v(x{$case}_v.y_n)
  let ix = i(v.x{$case}_i.vz_p) - i(v.x{$case}_i.vz_n)
  let tv = -vx/vy
  let ti = -ix/(ix + 1)
  let tmag = db((tv*ti - 1)/(tv + ti + 2))
  wrdata loop_{$case}.dat tmag
  meas ac tpeak max tmag
  let margin = -tpeak
  echo "gain_margin_db = $&margin"
  echo "margin_{$case}_db = $&margin"
end
foreach case cm_at cm_ao cm_bt cm_bo
  let vx = v(x{$case}_v.x_p) + v(x{$case}_v.x_n)
  let vy = v(x{$case}_v.y_p) + v(x{$case}_v.y_n)
  let ix = i(v.x{$case}_i.vz_p) + i(v.x{$case}_i.vz_n)
  let tv = -vx/vy
  let ti = -ix/(ix + 1)
  let tmag = db((tv*ti - 1)/(tv + ti + 2))
  wrdata loop_{$case}.dat tmag
  meas ac tpeak max tmag
  let margin = -tpeak
  echo "gain_margin_db = $&margin"
  echo "margin_{$case}_db = $&margin"
end
.endc
.end
