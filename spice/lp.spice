* second-order lowpass, two first-order gm-c sections with coincident poles
* three input cells into one load cell; the cells' output conductance brings each section to about 1.9
.subckt lp inp inn out vref vrefo vdd vss vbt ca_w=12u ca_l=12u cb_w=12u cb_l=12u

* first section
xia1 inp inn na vdd vss vbt gmcell
xia2 inp inn na vdd vss vbt gmcell
xia3 inp inn na vdd vss vbt gmcell
xla vref na na vdd vss vbt gmcell
xca na vss cap_cmim w={ca_w} l={ca_l}

* second section
xib1 na vref out vdd vss vbt gmcell
xib2 na vref out vdd vss vbt gmcell
xib3 na vref out vdd vss vbt gmcell
xlb vrefo out out vdd vss vbt gmcell
xcb out vss cap_cmim w={cb_w} l={cb_l}

cw1 na vss 10f
cw2 out vss 10f
.ends lp
