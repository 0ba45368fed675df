* second lowpass: na2 follows n2 at unity, n4 follows na2 with its loads sensing 0.285 of n4
* both sections are three times a unit section (cells and capacitors), which keeps each time
* constant and gain and divides the section's noise power by 3: with one unit, na2 and n4 held 782
* and 680 e of 1943 at tt (node split of the one-unit channel)
.subckt lp2 n2 na2 n4 vref2 vref3 vref4 vref4d vdd vss vbt vbn vbnc vbf

* na2, six input units into six loads
xi3a n2 vref2 na2 vdd vss vbt vbn vbnc vbf gmcell
xi3b n2 vref2 na2 vdd vss vbt vbn vbnc vbf gmcell
xi3c n2 vref2 na2 vdd vss vbt vbn vbnc vbf gmcell
xi3d n2 vref2 na2 vdd vss vbt vbn vbnc vbf gmcell
xi3e n2 vref2 na2 vdd vss vbt vbn vbnc vbf gmcell
xi3f n2 vref2 na2 vdd vss vbt vbn vbnc vbf gmcell
xl3a vref3 na2 na2 vdd vss vbt vbn vbnc vbf gmcell
xl3b vref3 na2 na2 vdd vss vbt vbn vbnc vbf gmcell
xl3c vref3 na2 na2 vdd vss vbt vbn vbnc vbf gmcell
xl3d vref3 na2 na2 vdd vss vbt vbn vbnc vbf gmcell
xl3e vref3 na2 na2 vdd vss vbt vbn vbnc vbf gmcell
xl3f vref3 na2 na2 vdd vss vbt vbn vbnc vbf gmcell
* 4.82 pF at na2 with the cells, three times the unit's 1.60 pF (development ac run at tt, 1 MHz)
xc3 na2 vss cap_cmim w=49.7u l=49.7u

* n4, twelve input units into nine loads on the tap t4
* n4 swings 0.33 V at 100 fC, which no cell holds at its inputs within 2 %, so the loads sense t4.
* the resistor ratio, 0.285, is the capacitive ratio with the loads' gates on the lower arm at
* 1 to 4 MHz at tt (ac run of the tap), so the divider leaves no slow tail; resistors at a third
* and capacitor areas at three times the unit's keep that ratio with three times the gates.
* the lower arm ends on vref4d, 60 mV above the loads' reference vref4, so t4 rests at vref4 while
* n4 rests near 0.21 V at tt, 3.5 times lower: n4 then rises 0.33 V before the input units' output
* cascodes (at their pair's drain, near 0.6 V at tt) run out of room; with both at vref4, n4
* rested at 0.37 V and compressed by 4.3 % at 100 fC at tt.
xi4a na2 vref3 n4 vdd vss vbt vbn vbnc vbf gmcell
xi4b na2 vref3 n4 vdd vss vbt vbn vbnc vbf gmcell
xi4c na2 vref3 n4 vdd vss vbt vbn vbnc vbf gmcell
xi4d na2 vref3 n4 vdd vss vbt vbn vbnc vbf gmcell
xi4e na2 vref3 n4 vdd vss vbt vbn vbnc vbf gmcell
xi4f na2 vref3 n4 vdd vss vbt vbn vbnc vbf gmcell
xi4g na2 vref3 n4 vdd vss vbt vbn vbnc vbf gmcell
xi4h na2 vref3 n4 vdd vss vbt vbn vbnc vbf gmcell
xi4i na2 vref3 n4 vdd vss vbt vbn vbnc vbf gmcell
xi4j na2 vref3 n4 vdd vss vbt vbn vbnc vbf gmcell
xi4k na2 vref3 n4 vdd vss vbt vbn vbnc vbf gmcell
xi4l na2 vref3 n4 vdd vss vbt vbn vbnc vbf gmcell
xl4a vref4 t4 n4 vdd vss vbt vbn vbnc vbf gmcell
xl4b vref4 t4 n4 vdd vss vbt vbn vbnc vbf gmcell
xl4c vref4 t4 n4 vdd vss vbt vbn vbnc vbf gmcell
xl4d vref4 t4 n4 vdd vss vbt vbn vbnc vbf gmcell
xl4e vref4 t4 n4 vdd vss vbt vbn vbnc vbf gmcell
xl4f vref4 t4 n4 vdd vss vbt vbn vbnc vbf gmcell
xl4g vref4 t4 n4 vdd vss vbt vbn vbnc vbf gmcell
xl4h vref4 t4 n4 vdd vss vbt vbn vbnc vbf gmcell
xl4i vref4 t4 n4 vdd vss vbt vbn vbnc vbf gmcell
xrtop n4 t4 vss rhigh w=0.5u l=250.3u
xrbot t4 vref4d vss rhigh w=0.5u l=99.7u
xctop n4 t4 cap_cmim w=26.8u l=26.8u
xcbot t4 vref4d cap_cmim w=35.3u l=35.3u
* the follower's input does not scale, so n4 takes 0.27 pF more to reach three times the unit's
* 1.19 pF (3.57 pF, development ac run at tt, 1 MHz) without touching the tap's ratio
xc4 n4 vss cap_cmim w=13.4u l=13.4u

cw1 na2 vss 20f
cw2 n4 vss 20f
cw3 t4 vss 10f
.ends lp2
