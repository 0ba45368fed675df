* calibration injection, cinj switched between cal_in and vss
.subckt cal in cal_in cal_en vdd vss

* enable inverter
xn1 enb cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1 enb cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* transmission gate to cal_in, and the vss switch
xn2 ci cal_en cal_in vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 ci enb cal_in vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn3 ci enb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 100 fF, 100 fC per volt
xcinj ci in cap_cmim w=8.1u l=8.1u

cw1 ci vss 5f
.ends cal
