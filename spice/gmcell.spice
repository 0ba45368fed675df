* unit transconductor, pmos pair linearized by triode degeneration
.subckt gmcell inp inn out vdd vss vbt

* tail sources mirror itune 1:1, one per side
xt1 s1 vbt vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xt2 s2 vbt vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* input pair, wells on the sources to lower vsg at 1.08 V
xm1 d1 inp s1 s1 sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 out inn s2 s2 sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* degeneration gated by the inputs, so its conductance follows the pair's vov and gm tracks the tail
xm3 s1 inp mid s1 sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4 s2 inn mid s2 sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* mirror load in weak inversion, its vgs is the shaper reference
xn1 d1 d1 vss vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xn2 out d1 vss vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* wire loads
cw1 s1 vss 2f
cw2 s2 vss 2f
cw3 d1 vss 2f
cw4 out vss 3f
.ends gmcell
