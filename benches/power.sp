latis power, idle supply current at the default tuning
.include benches/fixture.spice

vcal cal_src 0 0
vcen calen_src 0 0

.control
save i(vdd) v(vdd)
tran 1n 2u
meas tran iavg avg i(vdd) from=1u to=2u
meas tran vsup avg v(vdd) from=1u to=2u
let power_mw = -iavg*vsup*1000
echo "power_mw = $&power_mw"
.endc
.end
