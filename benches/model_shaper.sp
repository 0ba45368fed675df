latis model, shaper blocks from an ideal step at y
.include $header
.include $netlist
.include spice/diff.spice
.include spice/lp1.spice
.include spice/lp2.spice

vdd vdd 0 {vdd}
iib ibias 0 10u
rib ibias 0 10meg
iit itune 0 10u
rit itune 0 10meg
xbias ibias itune ib_csa vbt vbn vbf vbnc vbp vref_d vref1 vref2 vref3 vref4 vref4d vrefg vdd 0 bias
.option method=gear reltol=1e-4

* y stepped by the csa's swing for a charge
vy y 0 pwl(0 $y_rest $step_start $y_rest $step_end $y_stepped)
xdiff y d na1 vref_d vdd 0 vbt vbn vbnc vbf diff
xlp1 na1 n2 vref1 vref2 vdd 0 vbt vbn vbnc vbf lp1
xlp2 n2 na2 n4 vref2 vref3 vref4 vref4d vdd 0 vbt vbn vbnc vbf lp2
xsf n4 out gate vdd 0 vbt sf
xblh gate vrefg vdd 0 vbp blh
cl out 0 10p

.control
set wr_singlescale
set wr_vecnames
save v(y) v(d) v(na1) v(n2) v(na2) v(n4) v(gate) v(out)
tran 0.1n $end 0 0.25n
wrdata $wave v(y) v(d) v(na1) v(n2) v(na2) v(n4) v(gate) v(out)
.endc
.end
