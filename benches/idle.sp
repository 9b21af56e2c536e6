* idle: no-input transient after a kick, LO running
* ============================================================================
* idle.sp    kicked idle transient, IF lines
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

* --- idle case ----------------------------------------------------------------
* One receiver, powered up by en at 10 ns with the LO running, then a 1 ns
* kick at kick_at, differential from the antenna source and common mode at
* the balun centre tap, then no input. The kick comes after the fast start
* has ended. With the tap open (rct=1T) the common-mode kick is a current
* into the tap, so the tap stays open. kick=0 gives the same receiver
* without the kick, whose LO-harmonic lines post.py subtracts from those of
* the kicked one.
.param kick_at=1300n
.subckt idle_case kick=1 rct=25
vsup    vdd    0      {vdd}
vctl    ctl    0      pwl(0 0 10n 0 10.1n 1)
xen     ctl    vdd    en     en_source
vemf    emf    0      pulse(0 {20m*kick} {kick_at} 100p 100p 0.8n 1)
vkick   tap    0      pulse(0 {20m*kick} {kick_at} 100p 100p 0.8n 1)
ikick   0      xant.ct pulse(0 {0.8m*kick*(rct>1k)} {kick_at} 100p 100p 0.8n 1)
xant    emf    tap    rf_p rf_n balun rct={rct}
xlo     lo_p   lo_n   lo_source
xdut    rf_p rf_n lo_p lo_n if_p if_n en vdd 0 nevrflx
xload   if_p   if_n   if_load
.ends idle_case

* --- cases --------------------------------------------------------------------
* Centre tap terminated (25 ohm) and open, each kicked and quiet. Each
* case has its own supply source, because vdd is not a global node.
xtk     idle_case kick=1
xtq     idle_case kick=0
xok     idle_case kick=1 rct=1e12
xoq     idle_case kick=0 rct=1e12

* The last 100 ns end 400 ns after the kick, as they did after a kick at
* 20 ns in a 400 ns run. The four receivers take about 10 CPU minutes at
* 20 ps steps.
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(xtk.if_p) v(xtk.if_n) v(xtq.if_p) v(xtq.if_n) v(xok.if_p) v(xok.if_n) v(xoq.if_p) v(xoq.if_n) v(xtq.xdut.xrx.xlna.gate_p) v(xtq.xdut.xrx.xlna.gate_n) i(v.xtq.vsup)
tran 20p 1700n 0 20p
foreach case tk tq ok oq
  let vifd_{$case} = v(x{$case}.if_p) - v(x{$case}.if_n)
  let vifc_{$case} = (v(x{$case}.if_p) + v(x{$case}.if_n))/2
end
let vgate_p = v(xtq.xdut.xrx.xlna.gate_p)
let vgate_n = v(xtq.xdut.xrx.xlna.gate_n)
let isup = -i(v.xtq.vsup)
wrdata idle.dat vifd_tk vifc_tk vifd_tq vifc_tq vifd_ok vifc_ok vifd_oq vifc_oq vgate_p vgate_n isup
.endc
.end
