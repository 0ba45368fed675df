latis window, 30 fC pulses with itune trimmed to 25, 30 and 40 ns peaking
.include benches/fixture.spice

vcal cal_src 0 0
vcen calen_src 0 0

.control
save v(out)
let window = vector(9)

* 25 ns
set trim_tp_ns = 25
.include benches/trim.spice
let itune25_ua = trim_itune*1e6
reset
tran 0.1n 600n 0 0.25n
meas tran base25 find v(out) at=99n
meas tran vmax25 max v(out) from=100n to=400n
meas tran tmax25 max_at v(out) from=100n to=400n
let window[0] = itune25_ua
let window[1] = (tmax25 - 100.75n)*1e9
let window[2] = (vmax25 - base25)*1000
wrdata window_25.txt v(out)

* 30 ns
set trim_tp_ns = 30
.include benches/trim.spice
let itune30_ua = trim_itune*1e6
reset
tran 0.1n 600n 0 0.25n
meas tran base30 find v(out) at=99n
meas tran vmax30 max v(out) from=100n to=400n
meas tran tmax30 max_at v(out) from=100n to=400n
let window[3] = itune30_ua
let window[4] = (tmax30 - 100.75n)*1e9
let window[5] = (vmax30 - base30)*1000
wrdata window_30.txt v(out)

* 40 ns
set trim_tp_ns = 40
.include benches/trim.spice
let itune40_ua = trim_itune*1e6
reset
tran 0.1n 600n 0 0.25n
meas tran base40 find v(out) at=99n
meas tran vmax40 max v(out) from=100n to=400n
meas tran tmax40 max_at v(out) from=100n to=400n
let window[6] = itune40_ua
let window[7] = (tmax40 - 100.75n)*1e9
let window[8] = (vmax40 - base40)*1000
wrdata window_40.txt v(out)

setplot const
let itune25_ua = window[0]
let tp25_ns = window[1]
let peak25_mv = window[2]
let itune30_ua = window[3]
let tp30_ns = window[4]
let peak30_mv = window[5]
let itune40_ua = window[6]
let tp40_ns = window[7]
let peak40_mv = window[8]
echo "itune25_ua = $&itune25_ua"
echo "itune30_ua = $&itune30_ua"
echo "itune40_ua = $&itune40_ua"
echo "tp25_ns = $&tp25_ns"
echo "tp30_ns = $&tp30_ns"
echo "tp40_ns = $&tp40_ns"
echo "peak25_mv = $&peak25_mv"
echo "peak30_mv = $&peak30_mv"
echo "peak40_mv = $&peak40_mv"
.endc
.end
