* output source follower into 10 pF, its gate ac-coupled from n4 and held by the servo in blh
.subckt sf in out gate vdd vss vbt

* coupling, 15 pF against the follower's 0.46 pF of gate overlap and the holder's input, so gate
* takes 0.96 of n4 and n4 needs 4 % less of its scarce swing than with 8 pF
xcc in gate cap_cmim w=100u l=100u

* wide and short for the lowest vsg at ss_cold (0.45 V at 0.3 mA and -20 C), body on its source
xfollow vss gate out out sg13_lv_pmos w=1200u l=0.2u ng=120 as=231p ad=228p ps=1266u pd=1246u

* source, 35 copies of the itune diode
* its pole into 10 pF then scales with tuning like the shaper's, and the gain stays flat at 25 ns.
xsource out vbt vdd vdd sg13_lv_pmos w=2800u l=1u ng=280 as=535.8p ad=532p ps=2945u pd=2906u

* follower well and output wire
cw1 out vss 0.2p
cw2 gate vss 10f
.ends sf
