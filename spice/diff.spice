* cr differentiator, cd into node d held at vref_d by fifteen gmcopy units as 1/gm_d
* their copy outputs carry the same current into na1, so lp1 needs no second set of pairs on d.
.subckt diff y d na1 vref_d vdd vss vbt vbn vbnc vbf

* cd = 8 cf, matched by the csa's pole-zero unit into d
xcd y d cap_cmim w=63.2u l=63.2u

* 1/gm_d, 1.2 mS at 10 uA itune, and the copy into na1
xgd1 vref_d d d na1 vdd vss vbt vbn vbnc vbf gmcopy
xgd2 vref_d d d na1 vdd vss vbt vbn vbnc vbf gmcopy
xgd3 vref_d d d na1 vdd vss vbt vbn vbnc vbf gmcopy
xgd4 vref_d d d na1 vdd vss vbt vbn vbnc vbf gmcopy
xgd5 vref_d d d na1 vdd vss vbt vbn vbnc vbf gmcopy
xgd6 vref_d d d na1 vdd vss vbt vbn vbnc vbf gmcopy
xgd7 vref_d d d na1 vdd vss vbt vbn vbnc vbf gmcopy
xgd8 vref_d d d na1 vdd vss vbt vbn vbnc vbf gmcopy
xgd9 vref_d d d na1 vdd vss vbt vbn vbnc vbf gmcopy
xgd10 vref_d d d na1 vdd vss vbt vbn vbnc vbf gmcopy
xgd11 vref_d d d na1 vdd vss vbt vbn vbnc vbf gmcopy
xgd12 vref_d d d na1 vdd vss vbt vbn vbnc vbf gmcopy
xgd13 vref_d d d na1 vdd vss vbt vbn vbnc vbf gmcopy
xgd14 vref_d d d na1 vdd vss vbt vbn vbnc vbf gmcopy
xgd15 vref_d d d na1 vdd vss vbt vbn vbnc vbf gmcopy

cw1 d vss 30f
.ends diff
