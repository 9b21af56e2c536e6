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
* the balun centre tap, then no input. With the tap open (rct=1T) the
* common-mode kick is a current into the tap, so the tap stays open.
.param kick_at=700n
.subckt idle_case rct=25
vsup    vdd    0      {vdd}
vctl    ctl    0      pwl(0 0 10n 0 10.1n 1)
xen     ctl    vdd    en     en_source
vemf    emf    0      pulse(0 20m {kick_at} 100p 100p 0.8n 1)
vkick   tap    0      pulse(0 20m {kick_at} 100p 100p 0.8n 1)
ikick   0      xant.ct pulse(0 {0.8m*(rct>1k)} {kick_at} 100p 100p 0.8n 1)
xant    emf    tap    rf_p rf_n balun rct={rct}
xlo     lo_p   lo_n   lo_source
xdut    rf_p rf_n lo_p lo_n if_p if_n en vdd 0 nevrflx
xload   if_p   if_n   if_load
.ends idle_case

* --- cases --------------------------------------------------------------------
* Centre tap terminated (25 ohm) and open. Each case has its own supply
* source, because vdd is not a global node.
xterm   idle_case
xopen   idle_case rct=1e12

* The 100 ns before the kick start at least 0.1 us after the fast start
* has ended, and hold the receiver's own LO lines, which post.py subtracts
* in the LO-harmonic bins. The run ends 400 ns after the kick, so the last
* window lies exactly 320 LO periods after the one before the kick, and
* the LO lines of the two windows are in phase.
* trtol=20 as in conv: about a tenth less CPU time, largest line within
* 0.2 dB at tt (doc/notes/ci-time-records.md).
.options method=gear reltol=1e-4 trtol=20
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(xterm.if_p) v(xterm.if_n) v(xopen.if_p) v(xopen.if_n) v(xterm.emf) v(xterm.vdd) v(xopen.vdd)
+    v(xterm.xdut.xrx.fast) v(xopen.xdut.xrx.fast) v(xterm.xdut.xrx.xlna.gate_p) v(xterm.xdut.xrx.xlna.gate_n)
+    i(v.xterm.vsup) i(v.xopen.vsup)
tran 20p 1100n 0 20p
foreach case term open
  let vifd_{$case} = v(x{$case}.if_p) - v(x{$case}.if_n)
  let vifc_{$case} = (v(x{$case}.if_p) + v(x{$case}.if_n))/2
  let vfast_{$case} = v(x{$case}.xdut.xrx.fast)/v(x{$case}.vdd)
  let isup_{$case} = -i(v.x{$case}.vsup)
end
let vkick = v(xterm.emf)
let vgate_p = v(xterm.xdut.xrx.xlna.gate_p)
let vgate_n = v(xterm.xdut.xrx.xlna.gate_n)
wrdata idle.dat vifd_term vifc_term vifd_open vifc_open vfast_term vfast_open isup_term isup_open vkick vgate_p vgate_n
.endc
.end
