* schematic leaf beside the parents
.subckt if_buffer in_p in_n out_p out_n vb vdd vss
xmf_p     vdd    in_p   out_p  vss  sg13_lv_nmos w=120u l=0.13u ng=24  $ follower
xms_p     out_p  vb     vss    vss  sg13_lv_nmos w=76u  l=0.26u ng=38
xsw       out_p  fast   vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1
.ends if_buffer
