latis pulse, 30 fC at the default tuning
.include benches/fixture.spice

vcal cal_src 0 0
vcen calen_src 0 0

.control
save v(out)
tran 0.1n 400n 0 0.25n
meas tran base find v(out) at=99n
meas tran vmax max v(out) from=100n to=300n
meas tran tmax max_at v(out) from=100n to=300n
meas tran vmin min v(out) from=180n to=400n

let peak_mv = (vmax - base)*1000
let baseline_mv = base*1000
let tp_ns = (tmax - 100.75n)*1e9
let gain_mv_fc = peak_mv/30
let undershoot_pct = (base - vmin)/(vmax - base)*100
echo "peak_mv = $&peak_mv"
echo "gain_mv_fc = $&gain_mv_fc"
echo "baseline_mv = $&baseline_mv"
echo "tp_ns = $&tp_ns"
echo "undershoot_pct = $&undershoot_pct"
wrdata pulse_wave.txt v(out)
.endc
.end
