* lna: the shared LNA carrying an RF tone and two returned IF tones
* ============================================================================
* lna.sp    cross-modulation and IF intercept of the shared LNA
* ============================================================================
* The quad is balanced, so no conversion takes place and the IF tones come
* only from the currents into the closed return (xdut.ret). The RF tone
* meets them at the LNA gate and drain as it does in the receiver. en is
* high from the start, so the run starts from the operating point, which
* with the quad at rest is the settled state: nothing moves the gate
* islands, as a running LO's first edges would. The model bench reads
* the last 200 ns, after 0.2 us for the tones and the return to settle.
* Steps and trtol are those of conv. At tt the lines lie within 1.4 % of
* a 1 us run from en rising at 10 ps (doc/notes/ci-time-records.md).

.param emf=5.03m iret=100u

vsup    vdd    0           {vdd}
vctl    ctl    0           dc 1
xen     ctl    vdd         en     en_source
vemf    emf    0           sin(0 {emf} 895meg)
xant    emf    0           rf_p rf_n balun
xlo     lo_p   lo_n        lo_source amp=0
xdut    rf_p rf_n lo_p lo_n if_p if_n en vdd 0 nevrflx
xload   if_p   if_n        if_load
iif1_p  0      xdut.ret_p  sin(0 {iret} 95meg)
iif1_n  0      xdut.ret_n  sin(0 {-iret} 95meg)
iif2_p  0      xdut.ret_p  sin(0 {iret} 105meg)
iif2_n  0      xdut.ret_n  sin(0 {-iret} 105meg)

.options method=gear reltol=1e-4 trtol=20
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save xdut.xrx.xlna.gate_p xdut.xrx.xlna.gate_n xdut.xrx.rfm_p xdut.xrx.rfm_n xdut.xrx.ifl_p xdut.xrx.ifl_n i(vsup)
tran 20p 400n 0 20p
let vgate = v(xdut.xrx.xlna.gate_p) - v(xdut.xrx.xlna.gate_n)
let vrfm  = v(xdut.xrx.rfm_p) - v(xdut.xrx.rfm_n)
let vifl  = v(xdut.xrx.ifl_p) - v(xdut.xrx.ifl_n)
wrdata lna.dat vgate vrfm vifl

* supply over the window, read by the model bench
meas tran isup avg i(vsup) from=200n to=400n
let supply_ma = -isup*1000
echo "supply_ma = $&supply_ma"
.endc
