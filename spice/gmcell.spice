* tuned transconductor unit, pmos pair with cascoded outputs, 10 uA a side at 10 uA itune
.subckt gmcell inp inn out vdd vss vbt vbn vbnc vbf

* tails, one a side, each a 1:1 copy of the itune diode
* a tail a side leaves the degeneration without dc drop, which the tuning range cannot spare.
xt1 s1 vbt vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xt2 s2 vbt vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* degeneration, 1.5 kOhm between the sources, gm r near 0.4
* light degeneration keeps gm near itune^0.6, so 25 to 40 ns needs only 2.5:1 of current at a corner.
xr1 s1 mid vss rppd w=1u l=2.885u
xr2 mid s2 vss rppd w=1u l=2.885u

* input pair, wells on the source midpoint
xm1 d1 inp s1 mid sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xm2 d2 inn s2 mid sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* output cascode, its gate a diode below the source midpoint
* the diode current is half itune and half fixed, which keeps xm2 and xc1 both saturated from
* 5 uA at ff_cold to 25 uA at ss_hot; a diode on itune alone starves xc1 at the high end.
xc1 out vbp d2 d2 sg13_lv_pmos w=40u l=0.3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xc0 e1 vbp d1 d1 sg13_lv_pmos w=40u l=0.3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xb vbp vbp mid mid sg13_lv_pmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbs vbp vbn vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbf vbp vbf vss vss sg13_lv_nmos w=0.25u l=5u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* low-voltage cascoded mirror
* 18 um2 devices keep the mirror's pole near 300 MHz.
xm3 e1f e1 vss vss sg13_lv_nmos w=12u l=1.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm3c e1 vbnc e1f vss sg13_lv_nmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm4 outf e1 vss vss sg13_lv_nmos w=12u l=1.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm4c out vbnc outf vss sg13_lv_nmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* wire loads
cw1 s1 vss 5f
cw2 s2 vss 5f
cw3 e1 vss 5f
cw4 d2 vss 5f
cw7 d1 vss 5f
cw5 out vss 5f
.ends gmcell
