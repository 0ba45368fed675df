* latis channel, csa and cr-rc4 shaper
.include spice/diff.spice
.include spice/lp1.spice
.include spice/lp2.spice

.subckt latis in out ibias itune cal_in cal_en vdd vss

xbias ibias itune ib_csa vbt vbn vbf vbnc vbp vref_d vref1 vref2 vref3 vref4 vref4d vrefg vdd vss bias
xcal in cal_in cal_en vdd vss cal

* csa, inverting: x and y fall for positive charge; its pole-zero current goes into d
xcsa in y vdd vss ib_csa d csa

* cr into d, whose copy current makes na1 rise; lp1 and lp2 follow, so out rises
xdiff y d na1 vref_d vdd vss vbt vbn vbnc vbf diff
xlp1 na1 n2 vref1 vref2 vdd vss vbt vbn vbnc vbf lp1
xlp2 n2 na2 n4 vref2 vref3 vref4 vref4d vdd vss vbt vbn vbnc vbf lp2

xsf n4 out gate vdd vss vbt sf
xblh gate vrefg vdd vss vbp blh
.ends latis
