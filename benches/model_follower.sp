latis model, large-signal transfer of the follower
.include $header
.include $netlist

vdd vdd 0 {vdd}
iib ibias 0 10u
rib ibias 0 10meg
iit itune 0 10u
rit itune 0 10meg
xbias ibias itune ib_csa vbt vbn vbf vbnc vbp vref_d vref1 vref2 vref3 vref4 vref4d vrefg vdd 0 bias
.option method=gear reltol=1e-4

* the gate swept from the level the holder keeps it at
vn4 n4 0 dc 0.2
vgsweep gate 0 dc $gate_rest
xsf n4 out gate vdd 0 vbt sf
cl out 0 10p

.control
set wr_singlescale
set wr_vecnames
save v(out)
dc vgsweep $gate_rest $gate_up $gate_step
wrdata limits_gate_up.txt v(out)
dc vgsweep $gate_rest $gate_down -$gate_step
wrdata limits_gate_down.txt v(out)
.endc
.end
