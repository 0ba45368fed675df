.subckt csa a b
X0 a b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
+ pre_layout=0
.ends
