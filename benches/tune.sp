latis tune, 30 fC: peaking time at the ends of the itune range, amplitude across 25 to 40 ns
.include benches/fixture.spice

vcal cal_src 0 0
vcen calen_src 0 0

.control
save v(out)
let itune_ua = vector(14)
let tp_ns = vector(14)
let peak_mv = vector(14)
let window = 0*vector(14)

* ends of the itune range, 2.5 and 40 uA
* 2.5 uA peaks near 200 ns at ss_hot, so that end runs longer.
let ival = 2.5e-6
alterparam itune = $&ival
reset
tran 0.1n 350n 0 0.25n
meas tran base find v(out) at=99n
meas tran vmax max v(out) from=100n to=350n
meas tran tmax max_at v(out) from=100n to=350n
let itune_ua[0] = 2.5
let tp_ns[0] = (tmax - 100.75n)*1e9
let peak_mv[0] = (vmax - base)*1000
let ival = 40e-6
alterparam itune = $&ival
reset
tran 0.1n 250n 0 0.25n
meas tran base find v(out) at=99n
meas tran vmax max v(out) from=100n to=250n
meas tran tmax max_at v(out) from=100n to=250n
let itune_ua[1] = 40
let tp_ns[1] = (tmax - 100.75n)*1e9
let peak_mv[1] = (vmax - base)*1000

* itune trimmed to 40 and to 25 ns, the ends of the window
set trim_tp_ns = 40
.include benches/trim.spice
let itune_ua[2] = trim_itune*1e6
let tp_ns[2] = trim_tp*1e9
let peak_mv[2] = trim_peak*1000
let window[2] = 1
let tp_trim_long_ns = tp_ns[2]
set trim_tp_ns = 25
.include benches/trim.spice
let itune_ua[3] = trim_itune*1e6
let tp_ns[3] = trim_tp*1e9
let peak_mv[3] = trim_peak*1000
let window[3] = 1
let tp_trim_short_ns = tp_ns[3]
echo "tp_trim_long_ns = $&tp_trim_long_ns"
echo "tp_trim_short_ns = $&tp_trim_short_ns"

* ten log steps between the trimmed currents
* the amplitude is concave in itune at ss_hot, so its extremes are read on these points rather than
* interpolated between coarse ones.
let log_long = ln(itune_ua[2])
let log_short = ln(itune_ua[3])
let k = 1
while k < 11
  let ival = exp(log_long + (log_short - log_long)*k/11)*1e-6
  alterparam itune = $&ival
  reset
  tran 0.1n 250n 0 0.25n
  meas tran base find v(out) at=99n
  meas tran vmax max v(out) from=100n to=250n
  meas tran tmax max_at v(out) from=100n to=250n
  let itune_ua[k+3] = ival*1e6
  let tp_ns[k+3] = (tmax - 100.75n)*1e9
  let peak_mv[k+3] = (vmax - base)*1000
  let window[k+3] = 1
  let k = k + 1
end
setplot const
print itune_ua tp_ns peak_mv window > tune.txt
.endc
.end
