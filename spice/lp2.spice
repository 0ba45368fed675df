* second lowpass: na2 follows n2 at unity, n4 follows na2 with its loads sensing 0.285 of n4
.subckt lp2 n2 na2 n4 vref2 vref3 vref4 vref4d vdd vss vbt vbn vbnc vbf

* na2, two input units into two loads
xi3a n2 vref2 na2 vdd vss vbt vbn vbnc vbf gmcell
xi3b n2 vref2 na2 vdd vss vbt vbn vbnc vbf gmcell
xl3a vref3 na2 na2 vdd vss vbt vbn vbnc vbf gmcell
xl3b vref3 na2 na2 vdd vss vbt vbn vbnc vbf gmcell
xc3 na2 vss cap_cmim w=28u l=28u

* n4, four input units into three loads on the tap t4
* n4 swings 0.33 V at 100 fC, which no cell holds at its inputs within 2 %, so the loads sense t4.
* the resistor ratio, 0.285, is the capacitive ratio with the loads' gates on the lower arm at
* 1 to 4 MHz at tt (ac run of the tap), so the divider leaves no slow tail; the arms together set n4's
* capacitance.
* the lower arm ends on vref4d, 60 mV above the loads' reference vref4, so t4 rests at vref4 while
* n4 rests near 0.21 V at tt, 3.5 times lower: n4 then rises 0.33 V before the input units' output
* cascodes (at their pair's drain, near 0.6 V at tt) run out of room; with both at vref4, n4
* rested at 0.37 V and compressed by 4.3 % at 100 fC at tt.
xi4a na2 vref3 n4 vdd vss vbt vbn vbnc vbf gmcell
xi4b na2 vref3 n4 vdd vss vbt vbn vbnc vbf gmcell
xi4c na2 vref3 n4 vdd vss vbt vbn vbnc vbf gmcell
xi4d na2 vref3 n4 vdd vss vbt vbn vbnc vbf gmcell
xl4a vref4 t4 n4 vdd vss vbt vbn vbnc vbf gmcell
xl4b vref4 t4 n4 vdd vss vbt vbn vbnc vbf gmcell
xl4c vref4 t4 n4 vdd vss vbt vbn vbnc vbf gmcell
xrtop n4 t4 vss rhigh w=0.5u l=751u
xrbot t4 vref4d vss rhigh w=0.5u l=299u
xctop n4 t4 cap_cmim w=15.5u l=15.5u
xcbot t4 vref4d cap_cmim w=20.4u l=20.4u

cw1 na2 vss 20f
cw2 n4 vss 20f
cw3 t4 vss 10f
.ends lp2
