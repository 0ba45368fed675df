* baseline holder, a slow servo that holds the follower's gate at vrefg
* out rests one follower vsg above vrefg, and the coupling cap with this servo is the channel's
* only dc cut, so the shaper's own offsets never reach out.
.subckt blh gate vrefg vdd vss vbp

* pmos pair at 0.1 uA, gm about 1.5 uS, so the servo corner is near 15 kHz on the gate's 15.5 pF
xt tail vbp vdd vdd sg13_lv_pmos w=0.4u l=10u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm1 dm vrefg tail tail sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm2 gate gate tail tail sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm3 dm dm vss vss sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 gate dm vss vss sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u

cw1 dm vss 2f
.ends blh
