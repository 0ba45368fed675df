latis model, csa with the differentiator as its load
.include $header
.include $netlist
.include spice/diff.spice

vdd vdd 0 {vdd}
iib ibias 0 10u
rib ibias 0 10meg
iit itune 0 10u
rit itune 0 10meg
xbias ibias itune ib_csa vbt vbn vbf vbnc vbp vref_d vref1 vref2 vref3 vref4 vref4d vrefg vdd 0 bias
.option method=gear reltol=1e-4

* na1 held at vref1's level; the ammeters give the cd current and the pole-zero current into d
xcal in 0 0 vdd 0 cal
cdet det 0 35p
rtr det in 5
iq 0 det pulse(0 $charge_current $charge_start 0.5n 0.5n 0.5n 1)
idc 0 in dc 0
xcsa in y vdd 0 ib_csa pz csa
vpz pz d 0
vcd y yd 0
xdiff yd d na1 vref_d vdd 0 vbt vbn vbnc vbf diff
ena1 na1h 0 vref1 0 1
vna1 na1 na1h 0

.control
set wr_singlescale
set wr_vecnames
save v(y) v(d) i(vpz) i(vcd)
tran 0.1n $end 0 0.25n
wrdata csa_wave.txt v(y) v(d) i(vpz) i(vcd)
save v(y)
dc idc -0.4n 0.4n 0.2n
wrdata csa_dc_small.txt v(y)
dc idc 0 $dc_reach $dc_step
wrdata csa_dc_up.txt v(y)
dc idc 0 -$dc_reach -$dc_step
wrdata csa_dc_down.txt v(y)
.endc
.end
