latis cal, 30 fC at the default tuning, then the calibration input disabled and enabled
.include benches/fixture.spice

* cal_in steps 0.3 V with cal_en low, returns, then steps again with cal_en high
vcal cal_src 0 pwl(0 0 350n 0 350.5n 0.3 550n 0.3 550.5n 0 750n 0 750.5n 0.3)
vcen calen_src 0 pwl(0 0 600n 0 600.5n {vdd})

.control
save v(out)
tran 0.1n 1000n 0 0.25n
meas tran base find v(out) at=99n
meas tran vmax max v(out) from=100n to=300n
meas tran offmax max v(out) from=330n to=700n
meas tran offmin min v(out) from=330n to=700n
meas tran cbase find v(out) at=749n
meas tran cmax max v(out) from=750n to=1000n

let cal_ratio = (cmax - cbase)/(vmax - base)
let cal_off_pct = (offmax - offmin)/(vmax - base)*100
echo "cal_ratio = $&cal_ratio"
echo "cal_off_pct = $&cal_off_pct"
wrdata cal_wave.txt v(out)
.endc
.end
