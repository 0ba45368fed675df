latis cell gmcell: gm, output conductance, current noise and linear range of one unit
.param itune=10u
.include benches/cell_bias.spice

* as an lp1 or lp2 unit: inputs about vref1, output held at vref1 through the ammeter vo; ideal
* buffers of vref1, because its filter resistors would carry the swept current
ecm cm 0 vref1 0 1
eout hold 0 vref1 0 1
xc inp inn out vdd 0 vbt vbn vbnc vbf gmcell
vo out hold dc 0
* current noise of vo as a voltage, 1 V per A
hn nout 0 vo 1

.control
set num_threads=1
.include benches/cell_control.spice
.endc
.end
