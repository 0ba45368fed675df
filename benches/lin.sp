latis lin, itune trimmed to 30 ns peaking, then 2 to 100 fC
.include benches/fixture.spice

vcal cal_src 0 0
vcen calen_src 0 0

.control
save v(out)
let x = vector(4)
let y = vector(4)
let q_fc = vector(6)
let peak_mv = vector(6)

* secant trim of ln(itune) against ln(tp), four transients
let x[0] = ln(10e-6)
let k = 0
while k < 4
  let ival = exp(x[k])
  alterparam itune = $&ival
  reset
  tran 0.1n 250n 0 0.25n
  meas tran tmax max_at v(out) from=100n to=250n
  let y[k] = ln((tmax - 100.75n)/30n)
  if k = 0
    let x[1] = x[0] + y[0]/0.6
  end
  if k > 0
    if k < 3
      let dy = y[k] - y[k-1]
      if abs(dy) > 1e-4
        let x[k+1] = x[k] - y[k]*(x[k] - x[k-1])/dy
      else
        let x[k+1] = x[k]
      end
    end
  end
  let k = k + 1
end
let itune_ua = exp(x[3])*1e6
let tp_trim_ns = 30*exp(y[3])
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
