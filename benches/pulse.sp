latis pulse, 30 fC at the default tuning, then the calibration input disabled and enabled
.include benches/fixture.spice

* cal_in steps 0.3 V with cal_en low, returns, then steps again with cal_en high
vcal cal_src 0 pwl(0 0 500n 0 500.5n 0.3 900n 0.3 900.5n 0 1300n 0 1300.5n 0.3)
vcen calen_src 0 pwl(0 0 1000n 0 1000.5n {vdd})

.control
save v(out)
tran 0.1n 1700n 0 0.25n
meas tran base find v(out) at=99n
meas tran vmax max v(out) from=100n to=300n
meas tran tmax max_at v(out) from=100n to=300n
meas tran vmin min v(out) from=180n to=480n
meas tran offmax max v(out) from=480n to=1000n
meas tran offmin min v(out) from=480n to=1000n
meas tran cbase find v(out) at=1299n
meas tran cmax max v(out) from=1300n to=1600n

let peak_mv = (vmax - base)*1000
let baseline_mv = base*1000
let tp_ns = (tmax - 100.75n)*1e9
let gain_mv_fc = peak_mv/30
let undershoot_pct = (base - vmin)/(vmax - base)*100
let cal_ratio = (cmax - cbase)/(vmax - base)
let cal_off_pct = (offmax - offmin)/(vmax - base)*100
echo "peak_mv = $&peak_mv"
echo "gain_mv_fc = $&gain_mv_fc"
echo "baseline_mv = $&baseline_mv"
echo "tp_ns = $&tp_ns"
echo "undershoot_pct = $&undershoot_pct"
echo "cal_ratio = $&cal_ratio"
echo "cal_off_pct = $&cal_off_pct"
wrdata pulse_wave.txt v(out)
.endc
.end
