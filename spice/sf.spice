* output source follower into 10 pF
.subckt sf in out vdd vss vbp

* follower in weak inversion with its body on its source, so vsg stays near 0.57 V at ss_cold
xm1 vss in out out sg13_lv_pmos w=160u l=0.13u ng=16 as=54.4p ad=54.4p ps=352u pd=352u

* 0.5 mA source, 50 copies of the ibias diode
xm2 out vbp vdd vdd sg13_lv_pmos w=400u l=2u ng=40 as=136p ad=136p ps=808u pd=808u

cw1 out vss 20f
.ends sf
