latis model, large-signal transfer of the shaper sections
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

* d swept from the level it rests at in the shaper run; the follower's coupling capacitor leaves n4
* alone at dc
vdsweep d 0 dc $d_rest
vy y 0 dc 0.6
xdiff y d na1 vref_d vdd 0 vbt vbn vbnc vbf diff
xlp1 na1 n2 vref1 vref2 vdd 0 vbt vbn vbnc vbf lp1
xlp2 n2 na2 n4 vref2 vref3 vref4 vref4d vdd 0 vbt vbn vbnc vbf lp2
* source stepping alone finds this operating point in a third of the time that gmin stepping takes
.option gminsteps=0

.control
set wr_singlescale
set wr_vecnames
save v(na1) v(n2) v(na2) v(n4)
dc vdsweep $d_rest $d_up $d_step
wrdata limits_d_up.txt v(na1) v(n2) v(na2) v(n4)
dc vdsweep $d_rest $d_down -$d_step
wrdata limits_d_down.txt v(na1) v(n2) v(na2) v(n4)
.endc
.end
