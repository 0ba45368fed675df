* bias: mirrors from ibias and itune, shaper references
.subckt bias ibias itune ib_csa vbn vref vref4 vrefo vdd vss

* ibias diode, the unit of every fixed current; long, so its copies match to about 1 %
xp0 ibias ibias vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* itune diode, same size as each gm cell tail
xp1 itune itune vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* nmos reference
xp2 vbn ibias vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xn2 vbn vbn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 10 uA sunk from the csa's own bias input
xn3 ib_csa vbn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vref, replica of a cell's mirror diode at its tail current, tracks tuning
xp4 vref itune vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xn4 vref vref vss vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xc4 vref vss cap_cmim w=20u l=20u

* vref4, the last node's baseline, 10 uA into about 15 kOhm
xp5 vref4 ibias vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xr5 vref4 vss vss rppd w=1u l=57u
xc5 vref4 vss cap_cmim w=20u l=20u

* vrefo, replica of the output follower at 1/10 of its current, large enough to hold its offset near 4 mV
xp6 vrefo ibias vdd vdd sg13_lv_pmos w=40u l=2u ng=5 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm6 vss vref4 vrefo vrefo sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xc6 vrefo vss cap_cmim w=20u l=20u

cw1 itune vss 50f
cw2 vbn vss 20f
.ends bias
