* gmcell with its output split in two equal halves, out and copy, for the differentiator
.subckt gmcopy inp inn out copy vdd vss vbt vbn vbnc vbf

* tails, degeneration and pair as in gmcell
xt1 s1 vbt vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xt2 s2 vbt vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xr1 s1 mid vss rppd w=2u l=6.01u
xr2 mid s2 vss rppd w=2u l=6.01u
xm1 d1 inp s1 mid sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xm2 d2 inn s2 mid sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* xm2's current split by two cascodes on one gate
xc1 out vbp d2 d2 sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xc2 copy vbp d2 d2 sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xc0 e1 vbp d1 d1 sg13_lv_pmos w=40u l=0.3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* cascode gate replica as in gmcell, its xbc at the density of xc1 and xc2
xt3 mid vbt vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbm vbx vbp mid mid sg13_lv_pmos w=0.8u l=0.5u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xbc vbp vbp vbx vbx sg13_lv_pmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbs vbp vbn vss vss sg13_lv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbf vbp vbf vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* mirror with two half outputs
xm3 e1f e1 vss vss sg13_lv_nmos w=12u l=1.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm3c e1 vbnc e1f vss sg13_lv_nmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm4 outf e1 vss vss sg13_lv_nmos w=6u l=1.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm4c out vbnc outf vss sg13_lv_nmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm5 copyf e1 vss vss sg13_lv_nmos w=6u l=1.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm5c copy vbnc copyf vss sg13_lv_nmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* wire loads
cw1 s1 vss 5f
cw2 s2 vss 5f
cw3 e1 vss 5f
cw4 d2 vss 5f
cw7 d1 vss 5f
cw5 out vss 5f
cw6 copy vss 5f
cw8 vbp vss 5f
.ends gmcopy
