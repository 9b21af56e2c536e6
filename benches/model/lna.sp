* lna: the shared LNA carrying an RF tone and two returned IF tones
* ============================================================================
* lna.sp    cross-modulation and IF intercept of the shared LNA
* ============================================================================
* The quad is balanced, so no conversion takes place and the IF tones come
* only from the currents into the closed return (xdut.ret). The RF tone
* meets them at the LNA gate and drain as it does in the receiver. en
* rises at 10 ns, and the model bench reads the last 200 ns, which start
* 0.3 us after the fast start has ended at the slowest corner (0.5 us).

.param emf=5.03m iret=100u

vsup    vdd    0           {vdd}
vctl    ctl    0           pwl(0 0 10n 0 10.1n 1)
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

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save xdut.xrx.xlna.gate_p xdut.xrx.xlna.gate_n xdut.xrx.rfm_p xdut.xrx.rfm_n xdut.xrx.ifl_p xdut.xrx.ifl_n
tran 10p 1000n 0 10p
let vgate = v(xdut.xrx.xlna.gate_p) - v(xdut.xrx.xlna.gate_n)
let vrfm  = v(xdut.xrx.rfm_p) - v(xdut.xrx.rfm_n)
let vifl  = v(xdut.xrx.ifl_p) - v(xdut.xrx.ifl_n)
wrdata lna.dat vgate vrfm vifl
.endc
