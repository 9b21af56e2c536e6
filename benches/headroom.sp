* headroom: receiver at its operating point with the LO held in one state
* ============================================================================
* headroom.sp    receiver with a silent antenna and one LO state
* ============================================================================
* measure/headroom.py puts the corner's models, the netlist and the
* fixture ahead of this body, sets state, and adds the operating point and
* the prints of every device that it covers.

.param state=1

vsup    vdd    0      {vdd}
vctl    ctl    0      dc 1
xen     ctl    vdd    en     en_source
vemf    emf    0      dc 0
xant    emf    0      rf_p rf_n balun
xlo     lo_p   lo_n   lo_static state={state}
xdut    rf_p rf_n lo_p lo_n if_p if_n en vdd 0 nevrflx
xload   if_p   if_n   if_load
