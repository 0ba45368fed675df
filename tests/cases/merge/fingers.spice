* csa, extracted by Magic
.subckt csa in y vdd vss
X0 out in vss vss sg13_lv_nmos ad=2p pd=10u as=1p ps=6u w=10u l=0.13u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=4p pd=12u as=3p ps=8u w=10u l=0.13u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=6p pd=14u as=5p ps=10u w=10u l=0.13u pre_layout=0
X3 out in vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0
X4 y out vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X5 vss bias cap_cmim l=50u w=50u
C0 out vss 1.5f
.ends
