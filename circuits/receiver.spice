* ============================================================================
* receiver.spice    reflex receiver with the IF return broken out
* ============================================================================
* The return leaves if_return at ret_out and re-enters diplexer_in at
* ret_in, so that a bench can break and probe the reflex loop there.

.subckt receiver rf_p rf_n lo_p lo_n if_p if_n ret_out_p ret_out_n ret_in_p ret_in_n en vdd vss

* --- bias ---------------------------------------------------------------------
xbias  vdd vss en vb_lna vcas vb_mix vlo_cm vb_buf fast                       bias

* --- rf and if passes ----------------------------------------------------------
xlna   rf_p rf_n ret_in_p ret_in_n rfm_p rfm_n ifl_p ifl_n vb_lna vcas fast vdd vss   lna

* --- down-conversion ----------------------------------------------------------
xmix   rfm_p rfm_n lo_p lo_n mif_p mif_n vb_mix vlo_cm fast vdd vss            mixer
xret   mif_p mif_n ret_out_p ret_out_n vss                                     if_return

* --- output -------------------------------------------------------------------
xbuf   ifl_p ifl_n if_p if_n vb_buf vdd vss                                    if_buffer

* --- wire loads ---------------------------------------------------------------
* Bias lines from the drawn bias cell to the blocks.
cw_vb_lna  vb_lna  vss  50f
cw_vcas    vcas    vss  50f
cw_vb_mix  vb_mix  vss  50f
cw_vlo_cm  vlo_cm  vss  50f
cw_vb_buf  vb_buf  vss  50f
cw_fast    fast    vss  60f
cw_en      en      vss  20f

.ends receiver
