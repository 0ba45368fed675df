* tuned transconductor unit, pmos pair with cascoded outputs, 10 uA a side at 10 uA itune
.subckt gmcell inp inn out vdd vss vbt vbn vbnc vbf

* tails, one a side, each a 1:1 copy of the itune diode
* a tail a side leaves the degeneration without dc drop, which the tuning range cannot spare.
xt1 s1 vbt vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xt2 s2 vbt vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* degeneration, 1.5 kOhm between the sources, gm r near 0.4
* light degeneration keeps gm near itune^0.6, so 25 to 40 ns needs only 2.5:1 of current at a corner.
* 2 um wide, because a resistor's spread reaches gm through the degeneration.
xr1 s1 mid vss rppd w=2u l=6.01u
xr2 mid s2 vss rppd w=2u l=6.01u

* input pair, wells on the source midpoint
xm1 d1 inp s1 mid sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xm2 d2 inn s2 mid sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* output cascodes
xc1 out vbp d2 d2 sg13_lv_pmos w=40u l=0.3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xc0 e1 vbp d1 d1 sg13_lv_pmos w=40u l=0.3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* cascode gate from a replica of pair and cascode, hung from the source midpoint
* xbc is xc1 at an eighth of its width and near its current density, and xbm, a narrow pair device
* in triode under the same gate, sets the pair's drain voltage, so the pair stays 4 to 33 mV above
* saturation at every corner from 4.5 to 28 uA. vbp sets each cell's gm once the pair nears triode,
* which is why no device here is below 0.4 um2. xt3, a tail finger, feeds most of the replica current
* into mid, so the pair keeps its tails' current; the fixed part through xbf holds the margin at low
* itune.
xt3 mid vbt vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbm vbx vbp mid mid sg13_lv_pmos w=0.8u l=0.5u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xbc vbp vbp vbx vbx sg13_lv_pmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbs vbp vbn vss vss sg13_lv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbf vbp vbf vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
cw8 vbp vss 5f
.ends gmcell
