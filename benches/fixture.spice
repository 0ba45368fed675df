* channel fixture: detector pad, bias sinks, calibration drive and output load
.include spice/latis.spice

.param qin=30f itune=10u tq=100n tper=1 tramp=1n s0=1 cdet=35p
xdut in out ibias itune calin calen vdd 0 latis
* supply and bias sinks start at s0 of their value and ramp over tramp
vdd vdd 0 pwl(0 {s0*vdd} {tramp} {vdd})

* detector pad, 35 pF with a 5 Ohm trace; charge as a 1 ns pulse with 0.5 ns edges
cdet det 0 {cdet}
rtr det in 5 noisy=0
iq 0 det pulse(0 {qin/1n} {tq} 0.5n 0.5n 0.5n {tper}) ac 1

* bias inputs, sinks with 10 MOhm source resistance
iib ibias 0 pwl(0 {s0*10u} {tramp} 10u)
rib ibias 0 10meg noisy=0
iit itune 0 pwl(0 {s0*itune} {tramp} {itune})
rit itune 0 10meg noisy=0

* calibration drive through 50 Ohm
rcal cal_src calin 50 noisy=0
rcen calen_src calen 50 noisy=0

cl out 0 10p
.option method=gear reltol=1e-4
