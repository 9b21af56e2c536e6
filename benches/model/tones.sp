* tones: one or two antenna tones through nevrflx, 800 MHz LO
* ============================================================================
* tones.sp    antenna tones to the IF pins, for the model bench
* ============================================================================
* The model bench puts the models, the netlist of nevrflx (transistors or
* the Verilog-A model) and the fixture ahead of this body, and sets the
* parameters below. emf1 and emf2 are peak differential EMFs. The model's
* runs take 2 ps steps, whose numerical floor lies near -115 dBc.

.param f1=900meg f2=905meg emf1=2.8284m emf2=0 tstop=400n tstep=10p
.csparam tstop={tstop}
.csparam tstep={tstep}

* --- stimulus -----------------------------------------------------------------
vsup    vdd    0      {vdd}
vctl    ctl    0      pwl(0 0 10n 0 10.1n 1)
xen     ctl    vdd    en     en_source
vemf1   emf    mid    sin(0 {emf1} {f1})
vemf2   mid    0      sin(0 {emf2} {f2})
xant    emf    0      rf_p rf_n balun
xlo     lo_p   lo_n   lo_source
xdut    rf_p rf_n lo_p lo_n if_p if_n en vdd 0 nevrflx
xload   if_p   if_n   if_load

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(if_p) v(if_n) v(emf)
tran $&tstep $&tstop 0 $&tstep
let vif = v(if_p) - v(if_n)
let vemf = v(emf)
* At the LO edges the step falls far below 2 ps, and wrdata prints such
* neighbours as one time, so the record goes on the step's own grid.
linearize vif vemf
wrdata tones.dat vif vemf
.endc
