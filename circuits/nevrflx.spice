* ============================================================================
* nevrflx.spice    reflex receiver front end, return closed
* ============================================================================

.subckt nevrflx rf_p rf_n lo_p lo_n if_p if_n en vdd vss
xrx rf_p rf_n lo_p lo_n if_p if_n ret_p ret_n ret_p ret_n en vdd vss receiver
.ends nevrflx
