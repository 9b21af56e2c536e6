* mixer: conversion of two 900 MHz band tones injected at the mixer input
* ============================================================================
* mixer.sp    mixer conversion gain, intercept and return path
* ============================================================================
* Two currents into the mixer RF nodes (xdut.xrx.rfm) leave every block
* loaded as in the receiver. The antenna is terminated and silent. en
* rises at 10 ns, and the model bench reads the last 200 ns, which start
* 0.3 us after the fast start has ended at the slowest corner (0.5 us).

.param irf=30u

vsup    vdd    0              {vdd}
vctl    ctl    0              pwl(0 0 10n 0 10.1n 1)
xen     ctl    vdd            en     en_source
vemf    emf    0              dc 0
xant    emf    0              rf_p rf_n balun
xlo     lo_p   lo_n           lo_source
xdut    rf_p rf_n lo_p lo_n if_p if_n en vdd 0 nevrflx
xload   if_p   if_n           if_load
irf1_p  0      xdut.xrx.rfm_p sin(0 {irf} 895meg)
irf1_n  0      xdut.xrx.rfm_n sin(0 {-irf} 895meg)
irf2_p  0      xdut.xrx.rfm_p sin(0 {irf} 905meg)
irf2_n  0      xdut.xrx.rfm_n sin(0 {-irf} 905meg)

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save xdut.xrx.rfm_p xdut.xrx.rfm_n xdut.xrx.mif_p xdut.xrx.mif_n xdut.ret_p xdut.ret_n
tran 10p 1000n 0 10p
let vrfm = v(xdut.xrx.rfm_p) - v(xdut.xrx.rfm_n)
let vmif = v(xdut.xrx.mif_p) - v(xdut.xrx.mif_n)
let vret = v(xdut.ret_p) - v(xdut.ret_n)
wrdata mixer.dat vrfm vmif vret
.endc
