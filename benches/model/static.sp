* static: mixer output noise with the quad held in one state
* ============================================================================
* static.sp    mixer output noise, quad held static
* ============================================================================
* ngspice has no periodic noise analysis, so the mixer's own noise is
* taken at its output at 100 MHz with the quad held in one state.

vsup    vdd    0      {vdd}
vctl    ctl    0      dc 1
xen     ctl    vdd    en     en_source
vemf    emf    0      dc 0 ac 1
xant    emf    0      rf_p rf_n balun
xlo     lo_p   lo_n   lo_static state=1
xdut    rf_p rf_n lo_p lo_n if_p if_n en vdd 0 nevrflx
xload   if_p   if_n   if_load

.control
option numdgt=12
noise v(xdut.xrx.mif_p, xdut.xrx.mif_n) vemf lin 1 100meg 100meg 1
echo "block mix_100 begin"
print all
echo "block mix_100 end"
.endc
