* cell fixture: the channel's bias block on 10 uA ibias and 10 uA itune, its csa output into a
* diode as in the csa, and the differential drive vd split about a common mode net cm
vdd vdd 0 {vdd}
iib ibias 0 10u
iit itune 0 {itune}
xbias ibias itune ib_csa vbt vbn vbf vbnc vbp vref_d vref1 vref2 vref3 vref4 vref4d vrefg vdd 0 bias
xcsa_ref ib_csa ib_csa vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* inp and inn sit vd/2 above and below cm
vd vd 0 dc 0 ac 1
ep inp cm vd 0 0.5
en inn cm vd 0 -0.5

* the circuit temperature in degrees C, for the noise factor
btemp temp_c 0 v=temper
