* bias: ibias and itune mirrors, cell bias replicas and shaper references
.subckt bias ibias itune ib_csa vbt vbn vbf vbnc vbp vref_d vref1 vref2 vref3 vref4 vref4d vrefg vdd vss

* ibias diode, the unit of every fixed current
* long devices here and in every copy, because their flicker noise reaches the references
xp0 ibias ibias vdd vdd sg13_lv_pmos w=32u l=8u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xrbp ibias vbp vss rhigh w=0.5u l=200u
xcbp vbp vdd cap_cmim w=45u l=45u

* nmos reference and the csa's 10 uA
xp2 vbf ibias vdd vdd sg13_lv_pmos w=32u l=8u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xn2 vbf vbf vss vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xn3 ib_csa vbf vss vss sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* start-up bypass
* the filters below settle in tens of us, so each slow filter resistor is shorted by a switch while
* por is high. cpor from vdd lifts por with the supply ramp, and a 50 nA copy of ibias empties it
* some 15 us after the bias has come up. at dc, por sits on the sink at vss, so every switch is off
* in a defined state; a timer that charges towards vdd leaves por's dc level to a nA device, which
* sent the operating point search astray at some corners.
xcpor vdd por cap_cmim w=32u l=32u
xpor_snk por vbf vss vss sg13_lv_nmos w=0.3u l=30u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ 1/200 of xn2
xi1p startb por vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1n startb por vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2p start startb vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2n start startb vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* itune diode, one cell tail side
xp1 itune itune vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* tail gate of the cells and the follower source, low-passed near 5 kHz
* about 100 tails hang on vbt, and the diode's noise would reach every one of them.
xrbt itune vbt vss rhigh w=0.5u l=200u
xcbt vbt vdd cap_cmim w=82u l=82u
xsbt itune startb vbt vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* nmos gate at itune, for the sinks of the cells' cascode replicas, at their length
xpn vbn_d vbt vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xnn vbn_d vbn_d vss vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xrbn vbn_d vbn vss rhigh w=0.5u l=100u
xcbn vbn vss cap_cmim w=30u l=30u
xsbn vbn_d start vbn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode gates of the cell mirrors
* each is a replica leg at one tail current: a mirror device under a cascode of 1/8 its width,
* both on the leg's gate, so the mirror device of every cell sits just above saturation at every
* corner and current.
xpc vbnc_d vbt vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xna xbn vbnc_d vss vss sg13_lv_nmos w=12u l=1.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xnb vbnc_d vbnc_d xbn vss sg13_lv_nmos w=1.5u l=0.3u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrbnc vbnc_d vbnc vss rhigh w=0.5u l=100u
xcbnc vbnc vss cap_cmim w=30u l=30u
xsbnc vbnc_d start vbnc vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* shaper references, 5 uA from ibias into rppd, so one resistor sets each level
* tt: vref_d 0.40 V, vref1 to vref4 0.35 V, vrefg 0.15 V; the ss corners are 10 % higher
* vref_d reaches d as if it came from the csa, so it has the heaviest filter.
xpd ld ibias vdd vdd sg13_lv_pmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrd ld vss vss rppd w=0.5u l=154u
xrfd ld vref_d vss rhigh w=0.5u l=463u
xcfd vref_d vss cap_cmim w=115u l=115u
xsfd ld start vref_d vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* the lowpass references carry 20 pF, because the loads' pair gates couple their sources' swing into them
xp11 l1 ibias vdd vdd sg13_lv_pmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xr11 l1 vss vss rppd w=0.5u l=135u
xrf1 l1 vref1 vss rhigh w=0.5u l=150u
xcf1 vref1 vss cap_cmim w=115u l=115u
xsf1 l1 start vref1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp12 l2 ibias vdd vdd sg13_lv_pmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xr12 l2 vss vss rppd w=0.5u l=135u
xrf2 l2 vref2 vss rhigh w=0.5u l=150u
xcf2 vref2 vss cap_cmim w=115u l=115u
xsf2 l2 start vref2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp13 l3 ibias vdd vdd sg13_lv_pmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xr13 l3 vss vss rppd w=0.5u l=135u
xrf3 l3 vref3 vss rhigh w=0.5u l=150u
xcf3 vref3 vss cap_cmim w=115u l=115u
xsf3 l3 start vref3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vref4, the level of n4's loads and of its tap t4, and vref4d, the tap's lower end, from one
* 20 uA string; n4 rests at vref4d - (vref4d - vref4)/0.285, near 0.21 V at tt, and follows their
* difference 3.5 times, so both carry 20 pF to hold their noise near kT/C.
xp14 vref4d ibias vdd vdd sg13_lv_pmos w=64u l=8u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xr14d vref4d vref4 vss rppd w=1u l=12u
xr14 vref4 vss vss rppd w=1u l=67.3u
xcf4 vref4 vss cap_cmim w=115u l=115u
xcf4d vref4d vss cap_cmim w=115u l=115u

* vrefg, the follower gate's level
xp15 lg ibias vdd vdd sg13_lv_pmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xr15 lg vss vss rppd w=0.5u l=58u
xrfg lg vrefg vss rhigh w=0.5u l=300u
xcfg vrefg vss cap_cmim w=82u l=82u
xsfg lg start vrefg vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
cw1 itune vss 50f
cw2 vbf vss 20f
cw3 vbt vss 100f
.ends bias
