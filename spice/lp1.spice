* first lowpass: na1 integrates the differentiator's copy current, n2 follows na1
.subckt lp1 na1 n2 vref1 vref2 vdd vss vbt vbn vbnc vbf

* na1, three load units; the copy of 7.5 units' current gives 2.5 in voltage
* na1 stays one unit wide: its current comes from the differentiator's copy halves, which would
* have to grow with it (na1 held 526 e of 1943 at tt in the node split of the one-unit channel)
xl1a vref1 na1 na1 vdd vss vbt vbn vbnc vbf gmcell
xl1b vref1 na1 na1 vdd vss vbt vbn vbnc vbf gmcell
xl1c vref1 na1 na1 vdd vss vbt vbn vbnc vbf gmcell
* 2.92 pF at na1 with the nine xi2 gates, as with three (development ac run at tt, 1 MHz)
xc1 na1 vss cap_cmim w=39.5u l=39.5u

* n2, nine input units into six loads, gain 1.5: three times the unit section (three inputs, two
* loads, 1.68 pF), so the time constant and gain hold while the section's noise power falls by 3
* (n2 held 784 e of 1943 at tt with one unit) and its mismatch averages over 15 cells
* the loads' and inputs' references are one net, so its residual noise cancels at n2.
xi2a na1 vref1 n2 vdd vss vbt vbn vbnc vbf gmcell
xi2b na1 vref1 n2 vdd vss vbt vbn vbnc vbf gmcell
xi2c na1 vref1 n2 vdd vss vbt vbn vbnc vbf gmcell
xi2d na1 vref1 n2 vdd vss vbt vbn vbnc vbf gmcell
xi2e na1 vref1 n2 vdd vss vbt vbn vbnc vbf gmcell
xi2f na1 vref1 n2 vdd vss vbt vbn vbnc vbf gmcell
xi2g na1 vref1 n2 vdd vss vbt vbn vbnc vbf gmcell
xi2h na1 vref1 n2 vdd vss vbt vbn vbnc vbf gmcell
xi2i na1 vref1 n2 vdd vss vbt vbn vbnc vbf gmcell
xl2a vref2 n2 n2 vdd vss vbt vbn vbnc vbf gmcell
xl2b vref2 n2 n2 vdd vss vbt vbn vbnc vbf gmcell
xl2c vref2 n2 n2 vdd vss vbt vbn vbnc vbf gmcell
xl2d vref2 n2 n2 vdd vss vbt vbn vbnc vbf gmcell
xl2e vref2 n2 n2 vdd vss vbt vbn vbnc vbf gmcell
xl2f vref2 n2 n2 vdd vss vbt vbn vbnc vbf gmcell
* 5.09 pF at n2 with the cells, three times the unit's 1.68 pF (development ac run at tt, 1 MHz)
xc2 n2 vss cap_cmim w=54.7u l=54.7u

cw1 na1 vss 20f
cw2 n2 vss 20f
.ends lp1
