* cells for the headroom tests, in the forms that extraction and the
* schematics give
.include parents.spice
.subckt lna_core in_p in_n deg_p deg_n out_p out_n cas vss
X0 mid_n cas out_n vss sg13_lv_nmos w=0.0006 ng=120 l=0.13u
X1 mid_p in_p deg_p vss sg13_lv_nmos w=0.0012 ng=240
+ l=0.13u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos w=8e-05 ng=16 l=0.13u
Cw0 cas deg_n 4.06e-18
.ends lna_core
.subckt gilbert rf_p rf_n lo_p lo_n if_p if_n vss
X0 vss rf_n cs_n vss sg13_lv_nmos w=0.00012 ng=24 l=0.13u
X3 cs_p lo_n if_n vss sg13_lv_nmos w=8e-05 ng=16 l=0.13u
.ends gilbert
.subckt bias vdd vss en vb_lna vcas vb_mix vlo_cm vb_buf fast
X0 vdd pgate vb_buf vdd sg13_lv_pmos w=2.4e-05 ng=6 l=1u
X1 vss vb_lna vb_lna vss sg13_lv_nmos w=5e-05 ng=10 l=0.13u
X2 vb_lna enb vss vss sg13_lv_nmos w=1e-06 ng=1 l=0.13u
X4 nres vss vss rppd l=24u w=2u b=0
.ends bias
