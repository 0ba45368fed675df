latis csa_shaper, csa and cd driver into an ideal cr-rc4 at both ends of the tuning window
.param tau=7.5n qin=30f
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

* csa into 6 pF, node d held at 0.38 V by an ideal cd/tau in place of the differentiator's cells
xcsa in y vdd 0 ib_csa d csa
xcd y d cap_cmim w=63.2u l=63.2u
gd d dref d dref {6p/tau}
cpar d 0 0.2p
vdref dref 0 0.38

* four buffered ideal poles at tau
e1 p1_in 0 d dref 1
r1 p1_in p1 1k
c1 p1 0 {tau/1k}
e2 p2_in 0 p1 0 1
r2 p2_in p2 1k
c2 p2 0 {tau/1k}
e3 p3_in 0 p2 0 1
r3 p3_in p3 1k
c3 p3 0 {tau/1k}
e4 p4_in 0 p3 0 1
r4 p4_in p4 1k
c4 p4 0 {tau/1k}

.option method=gear reltol=1e-4
.control
save v(p4)
let taus = vector(3)
let peaks = vector(3)
let residues = vector(3)
let taus[0] = 6.25e-9
let taus[1] = 7.5e-9
let taus[2] = 10e-9

* the output falls, so a tail above the baseline 480 ns after the charge is an undershoot
let k = 0
while k < 3
  let tval = taus[k]
  alterparam tau = $&tval
  reset
  tran 0.1n 600n 0 0.2n
  meas tran base find v(p4) at=99n
  meas tran low min v(p4) from=100n to=300n
  meas tran late find v(p4) at=580n
  let peaks[k] = (base - low)*1000
  let residues[k] = (late - base)/(base - low)*100
  let k = k + 1
end

let peak_25_mv = peaks[0]
let peak_30_mv = peaks[1]
let peak_40_mv = peaks[2]
let change_pct = (vecmax(peaks)/vecmin(peaks) - 1)*100
let residue_25_pct = residues[0]
let residue_30_pct = residues[1]
let residue_40_pct = residues[2]
echo "peak_25_mv = $&peak_25_mv"
echo "peak_30_mv = $&peak_30_mv"
echo "peak_40_mv = $&peak_40_mv"
echo "change_pct = $&change_pct"
echo "residue_25_pct = $&residue_25_pct"
echo "residue_30_pct = $&residue_30_pct"
echo "residue_40_pct = $&residue_40_pct"
.endc
.end
