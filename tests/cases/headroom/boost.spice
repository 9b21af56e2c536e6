* bias with a fast-start copy behind a source switch, for the headroom
* tests; the copy is drawn with drain and source both ways
.subckt bias vdd vss en vb_lna vcas vb_mix vlo_cm vb_buf fast
X0 vb_lna pgate vdd vdd sg13_lv_pmos w=1.08e-04 ng=27 l=1u
X1 slna_f bst_n vdd vdd sg13_lv_pmos w=2e-05 ng=4 l=0.13u
X2 vb_lna pgate slna_f vdd sg13_lv_pmos w=1.08e-04 ng=27 l=1u
X3 smix_f bst_n vdd vdd sg13_lv_pmos w=1e-05 ng=2 l=0.13u
X4 smix_f pgate vb_mix vdd sg13_lv_pmos w=6e-05 ng=15 l=1u
X5 vb_mix pgate vdd vdd sg13_lv_pmos w=6e-05 ng=15 l=1u
X6 vb_lna enb vss vss sg13_lv_nmos w=1e-06 ng=1 l=0.13u
.ends bias
