* first lowpass: na1 integrates the differentiator's copy current, n2 follows na1
.subckt lp1 na1 n2 vref1 vref2 vdd vss vbt vbn vbnc vbf

* na1, three load units; the copy of 7.5 units' current gives 2.5 in voltage
xl1a vref1 na1 na1 vdd vss vbt vbn vbnc vbf gmcell
xl1b vref1 na1 na1 vdd vss vbt vbn vbnc vbf gmcell
xl1c vref1 na1 na1 vdd vss vbt vbn vbnc vbf gmcell
xc1 na1 vss cap_cmim w=43.3u l=43.3u

* n2, three input units into two loads, gain 1.5
* the loads' and inputs' references are one net, so its residual noise cancels at n2.
xi2a na1 vref1 n2 vdd vss vbt vbn vbnc vbf gmcell
xi2b na1 vref1 n2 vdd vss vbt vbn vbnc vbf gmcell
xi2c na1 vref1 n2 vdd vss vbt vbn vbnc vbf gmcell
xl2a vref2 n2 n2 vdd vss vbt vbn vbnc vbf gmcell
xl2b vref2 n2 n2 vdd vss vbt vbn vbnc vbf gmcell
xc2 n2 vss cap_cmim w=31.6u l=31.6u

cw1 na1 vss 20f
cw2 n2 vss 20f
.ends lp1
