* cr differentiator, cd into a node held at vref by n_d unit cells as 1/gm_d
.subckt diff y d vref vdd vss vbt

* cd about 4 cf; tau_d = c_d / (8 gm_u), node d parasitics included
xcd y d cap_cmim w=48u l=48u

* pole-zero current comes from the csa's pz port

* 1/gm_d, eight unit cells in unity feedback
xgd1 vref d d vdd vss vbt gmcell
xgd2 vref d d vdd vss vbt gmcell
xgd3 vref d d vdd vss vbt gmcell
xgd4 vref d d vdd vss vbt gmcell
xgd5 vref d d vdd vss vbt gmcell
xgd6 vref d d vdd vss vbt gmcell
xgd7 vref d d vdd vss vbt gmcell
xgd8 vref d d vdd vss vbt gmcell

cw1 d vss 20f
.ends diff
