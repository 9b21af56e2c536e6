* balanced: rf and if passes with the quad balanced, ac and noise
* ============================================================================
* balanced.sp    rf and if pass gains and noise, quad balanced
* ============================================================================
* The LO source is silent, so the quad passes no differential signal and
* the reflex loop is open for the differential mode. The if pass is driven
* by a current into the closed return (xdut.ret), which leaves its loading
* as it is.

* --- stimulus -----------------------------------------------------------------
vsup    vdd          0             {vdd}
vctl    ctl          0             dc 1
xen     ctl          vdd           en     en_source
vemf    emf          0             dc 0 ac 1
xant    emf          0             rf_p rf_n balun
xlo     lo_p         lo_n          lo_source amp=0
xdut    rf_p rf_n lo_p lo_n if_p if_n en vdd 0 nevrflx
xload   if_p         if_n          if_load
iret_p  0            xdut.ret_p    dc 0 ac 0
iret_n  0            xdut.ret_n    dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* rf pass
ac lin 17 860meg 940meg
let vgate = v(xdut.xrx.xlna.gate_p) - v(xdut.xrx.xlna.gate_n)
let vrfm  = v(xdut.xrx.rfm_p) - v(xdut.xrx.rfm_n)
let gate_per_emf = vgate/v(emf)
let rfm_per_gate = vrfm/vgate
let gate_emf_re  = real(gate_per_emf)
let gate_emf_im  = imag(gate_per_emf)
let rfm_gate_re  = real(rfm_per_gate)
let rfm_gate_im  = imag(rfm_per_gate)
wrdata rf_pass.dat gate_emf_re gate_emf_im rfm_gate_re rfm_gate_im

* if pass
alter vemf acmag=0
alter iret_p acmag=1m
alter iret_n acmag=1m
alter iret_n acphase=180
ac lin 17 60meg 140meg
let vret  = v(xdut.ret_p) - v(xdut.ret_n)
let vgate = v(xdut.xrx.xlna.gate_p) - v(xdut.xrx.xlna.gate_n)
let vifl  = v(xdut.xrx.ifl_p) - v(xdut.xrx.ifl_n)
let vif   = v(if_p) - v(if_n)
let gate_per_ret = vgate/vret
let ifl_per_gate = vifl/vgate
let if_per_ifl   = vif/vifl
let gate_ret_re  = real(gate_per_ret)
let gate_ret_im  = imag(gate_per_ret)
let ifl_gate_re  = real(ifl_per_gate)
let ifl_gate_im  = imag(ifl_per_gate)
let if_ifl_re    = real(if_per_ifl)
let if_ifl_im    = imag(if_per_ifl)
let ret_ohms     = mag(vret)/1m
* the RF pass at IF, which the traps and the DC block hold off the mixer
let vrfm         = v(xdut.xrx.rfm_p) - v(xdut.xrx.rfm_n)
let rfm_per_gate = vrfm/vgate
let rfm_if_re    = real(rfm_per_gate)
let rfm_if_im    = imag(rfm_per_gate)
wrdata if_pass.dat gate_ret_re gate_ret_im ifl_gate_re ifl_gate_im if_ifl_re if_ifl_im ret_ohms rfm_if_re rfm_if_im

* noise of every device, rf pass at 900 MHz and its image at 700 MHz
noise v(xdut.xrx.rfm_p, xdut.xrx.rfm_n) vemf lin 1 900meg 900meg 1
echo "block rf_900 begin"
print all
echo "block rf_900 end"
noise v(xdut.xrx.rfm_p, xdut.xrx.rfm_n) vemf lin 1 700meg 700meg 1
echo "block rf_700 begin"
print all
echo "block rf_700 end"

* the bands that the LO's third harmonic converts
noise v(xdut.xrx.rfm_p, xdut.xrx.rfm_n) vemf lin 1 2300meg 2300meg 1
echo "block rf_2300 begin"
print all
echo "block rf_2300 end"
noise v(xdut.xrx.rfm_p, xdut.xrx.rfm_n) vemf lin 1 2500meg 2500meg 1
echo "block rf_2500 begin"
print all
echo "block rf_2500 end"

* noise of every device at the if pins
noise v(if_p, if_n) iret_p lin 1 100meg 100meg 1
echo "block if_100 begin"
print all
echo "block if_100 end"
.endc
