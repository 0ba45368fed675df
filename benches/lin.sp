latis lin, itune trimmed to 30 ns peaking, then 2 to 100 fC
.include benches/fixture.spice

vcal cal_src 0 0
vcen calen_src 0 0

.control
save v(out)
let q_fc = vector(6)
let peak_mv = vector(6)

* itune trimmed to 30 ns
set trim_tp_ns = 30
.include benches/trim.spice
let itune_ua = trim_itune*1e6
let tp_trim_ns = trim_tp*1e9
echo "itune_ua = $&itune_ua"
echo "tp_trim_ns = $&tp_trim_ns"

* charges
let q_fc[0] = 2
let q_fc[1] = 5
let q_fc[2] = 10
let q_fc[3] = 20
let q_fc[4] = 50
let q_fc[5] = 100
let k = 0
while k < 6
  let qval = q_fc[k]*1e-15
  alterparam qin = $&qval
  reset
  tran 0.1n 300n 0 0.25n
  meas tran base find v(out) at=99n
  meas tran vmax max v(out) from=100n to=300n
  let peak_mv[k] = (vmax - base)*1000
  let k = k + 1
end
setplot const
print q_fc peak_mv > lin.txt
.endc
.end
