latis csa_lin, csa and cd driver alone, step at x from 1 to 100 fC
.param qin=1f
vdd vdd 0 {vdd}

* detector pad and charge as in the channel fixture
cdet det 0 35p
rtr det in 5
iq 0 det pulse(0 {qin/1n} 100n 0.5n 0.5n 0.5n 1)

* bias
iib ibias 0 10u
rib ibias 0 10meg
iit itune 0 10u
rit itune 0 10meg
xbias ibias itune ib_csa vbn vref vref4 vrefo vdd 0 bias

* csa into 6 pF, node d held at 0.38 V by an ideal 0.8 mS in place of the differentiator's cells
xcsa in y vdd 0 ib_csa d csa
xcd y d cap_cmim w=63.2u l=63.2u
gd d dref d dref 0.8m
cpar d 0 0.2p
vdref dref 0 0.38

.option method=gear reltol=1e-4
.control
save v(xcsa.x) v(y) v(vdd)
let q_fc = vector(7)
let peak_mv = vector(7)
let q_fc[0] = 1
let q_fc[1] = 2
let q_fc[2] = 5
let q_fc[3] = 10
let q_fc[4] = 20
let q_fc[5] = 50
let q_fc[6] = 100

* one charge a run, step taken at the lowest point of x
let k = 0
while k < 7
  let qval = q_fc[k]*1e-15
  alterparam qin = $&qval
  reset
  tran 0.1n 300n 0 0.25n
  meas tran xbase find v(xcsa.x) at=99n
  meas tran xlow min v(xcsa.x) from=100n to=300n
  meas tran ybase find v(y) at=99n
  meas tran ylow min v(y) from=100n to=300n
  meas tran yhigh max v(y) from=20n to=300n
  meas tran vsup find v(vdd) at=99n
  let peak_mv[k] = (xbase - xlow)*1000
  let k = k + 1
end

* levels of the last run, 100 fC
let x_rest_mv = xbase*1000
let y_step_mv = (ybase - ylow)*1000
let follow_vsd_mv = (vsup - yhigh)*1000
echo "x_rest_mv = $&x_rest_mv"
echo "y_step_mv = $&y_step_mv"
echo "follow_vsd_mv = $&follow_vsd_mv"
setplot const
print q_fc peak_mv > lin.txt
.endc
.end
