latis startup, supply ramped from 0 in 10 us, 30 fC every 5 us after the ramp
.include benches/fixture.spice

.param tramp=10u s0=0 tq=15u tper=5u
vcal cal_src 0 0
vcen calen_src 0 0

.control
save v(out)
let t_us = vector(16)
let baseline_mv = vector(16)
let peak_mv = vector(16)
tran 1n 91u 0 5n
let k = 0
while k < 16
  let tq = 15e-6 + k*5e-6
  let tb = tq - 10e-9
  let te = tq + 200e-9
  meas tran bk find v(out) at=$&tb
  meas tran pk max v(out) from=$&tq to=$&te
  let t_us[k] = (tq - 10e-6)*1e6
  let baseline_mv[k] = bk*1000
  let peak_mv[k] = (pk - bk)*1000
  let k = k + 1
end
setplot const
print t_us baseline_mv peak_mv > settle.txt
.endc
.end
