latis model, the transistor channel from the pulse fixture
.include $header
.include $netlist
.include benches/fixture.spice

vcal cal_src 0 0
vcen calen_src 0 0

.control
set wr_singlescale
set wr_vecnames
alterparam qin = $charge
alterparam tq = $charge_start
alterparam tper = $period
reset
save v(out)
tran 0.1n $end 0 0.25n
wrdata channel_wave.txt v(out)
.endc
.end
