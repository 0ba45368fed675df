latis cell gmcopy: gm, output conductance, current noise and linear range of one unit at out
.param itune=10u
.include benches/cell_bias.spice

* as a differentiator unit: inputs about vref_d, out held at vref_d through the ammeter vo and the
* copy at vref1 through vcopy; ideal buffers of the references, because their filter resistors
* would carry the swept current
ecm cm 0 vref_d 0 1
eout hold 0 vref_d 0 1
ecopy hold_copy 0 vref1 0 1
xc inp inn out copy vdd 0 vbt vbn vbnc vbf gmcopy
vo out hold dc 0
vcopy copy hold_copy dc 0
* current noise of vo as a voltage, 1 V per A
hn nout 0 vo 1

.control
set num_threads=1
.include benches/cell_control.spice
.endc
.end
