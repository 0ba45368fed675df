latis tune, itune from 2.5 to 40 uA in log steps, 30 fC
.include benches/fixture.spice

vcal cal_src 0 0
vcen calen_src 0 0

.control
save v(out)
let itune_ua = vector(9)
let tp_ns = vector(9)
let peak_mv = vector(9)
let k = 0
while k < 9
  let itune_ua[k] = 2.5*2^(k/2)
  let ival = itune_ua[k]*1e-6
  alterparam itune = $&ival
  reset
  tran 0.1n 400n 0 0.25n
  meas tran base find v(out) at=99n
  meas tran vmax max v(out) from=100n to=400n
  meas tran tmax max_at v(out) from=100n to=400n
  let tp_ns[k] = (tmax - 100.75n)*1e9
  let peak_mv[k] = (vmax - base)*1000
  let k = k + 1
end
setplot const
print itune_ua tp_ns peak_mv > tune.txt
.endc
.end
