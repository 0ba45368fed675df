latis stb, loop gains of the csa and of every other feedback amplifier
.include spice/diff.spice
.include spice/lp.spice

.param vac=1 iac=0 ain=0 ax=0
vdd vdd 0 {vdd}
iib ibias 0 10u
rib ibias 0 10meg
iit itune 0 10u
rit itune 0 10meg
xbias ibias itune ib_csa vbn vref vref4 vrefo vdd 0 bias

* lp1 load cell in its 1/gm connection, loaded by its capacitor and the next three inputs
xload vref lfb ln vdd 0 itune gmcell
xcl ln 0 cap_cmim w=15.5u l=15.5u
xnext1 ln vref lo vdd 0 itune gmcell
xnext2 ln vref lo vdd 0 itune gmcell
xnext3 ln vref lo vdd 0 itune gmcell
vlo lo 0 0.3
vil ln lfb dc 0 ac {vac}
iil 0 ln dc 0 ac {iac}

* the differentiator's eight cells at node d, cd to a quiet y
vdy dy 0 0.9
xcd dy dn cap_cmim w=48u l=48u
xgd1 vref dfb dn vdd 0 itune gmcell
xgd2 vref dfb dn vdd 0 itune gmcell
xgd3 vref dfb dn vdd 0 itune gmcell
xgd4 vref dfb dn vdd 0 itune gmcell
xgd5 vref dfb dn vdd 0 itune gmcell
xgd6 vref dfb dn vdd 0 itune gmcell
xgd7 vref dfb dn vdd 0 itune gmcell
xgd8 vref dfb dn vdd 0 itune gmcell
vid dn dfb dc 0 ac {vac}
iid 0 dn dc 0 ac {iac}

* baseline holder loop through the whole channel as in spice/latis.spice, opened at the holder's output
cdet det 0 35p
rtr det in 5
xcal in 0 0 vdd 0 cal
xcsa in y vdd 0 ib_csa d csa

* csa loop from the two-port seen by currents into in and into its output node x
iprobe_in 0 in dc 0 ac {ain}
iprobe_x 0 xcsa.x dc 0 ac {ax}
xdiff y d vref vdd 0 itune diff
xlp1 vref d n2 vref vref vdd 0 itune lp ca_w=15.5u ca_l=15.5u cb_w=15.5u cb_l=15.5u
xlp2 n2 vref n4 vref vref4 vdd 0 itune lp ca_w=15.5u ca_l=15.5u cb_w=15.5u cb_l=15.5u
xsf n4 out vdd 0 ibias sf
cl out 0 10p
xblh out vrefo bo vdd 0 vbn ibias blh
vib bo d dc 0 ac {vac}
iib2 0 bo dc 0 ac {iac}

.option method=gear reltol=1e-4
.control

* csa, current into in, then into x
alterparam vac=0
alterparam ain=1
reset
ac dec 40 1e3 1e10
set csa_run = $curplot
let z11 = v(in)
let z21 = v(xcsa.x)
alterparam ain=0
alterparam ax=1
reset
ac dec 40 1e3 1e10
let z12 = v(in)
let z22 = v(xcsa.x)
let tc = z12*(z12 - {$csa_run}.z21)/({$csa_run}.z11*z22 - z12*z12)
let tcm = mag(tc)
let tcp = 180*cph(tc)/pi
meas ac csa_fc when tcm=1
meas ac csa_ph find tcp at=csa_fc
let csa_pm_deg = 180 + csa_ph
let csa_fc_mhz = csa_fc/1e6
echo "csa_pm_deg = $&csa_pm_deg"
echo "csa_fc_mhz = $&csa_fc_mhz"

* other loops by voltage and current injection (Tian's method)
alterparam ax=0
alterparam vac=1
alterparam iac=0
reset
ac dec 20 10 1e10
set tian_run = $curplot
let vl1 = v(ln)
let il1 = i(vil)
let vd1 = v(dn)
let id1 = i(vid)
let vb1 = v(bo)
let ib1 = i(vib)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 10 1e10
let tl = -1/(1-1/(2*({$tian_run}.il1*v(ln) - {$tian_run}.vl1*i(vil)) + {$tian_run}.vl1 + i(vil)))
let td = -1/(1-1/(2*({$tian_run}.id1*v(dn) - {$tian_run}.vd1*i(vid)) + {$tian_run}.vd1 + i(vid)))
let tb = -1/(1-1/(2*({$tian_run}.ib1*v(bo) - {$tian_run}.vb1*i(vib)) + {$tian_run}.vb1 + i(vib)))
let tlm = db(tl)
let tdm = db(td)
let tbm = db(tb)
let tlp = 180*cph(tl)/pi
let tdp = 180*cph(td)/pi
let tbp = 180*cph(tb)/pi
meas ac load_fc when tlm=0
meas ac load_ph find tlp when tlm=0
meas ac diff_fc when tdm=0
meas ac diff_ph find tdp when tdm=0
meas ac blh_fc when tbm=0 fall=1
meas ac blh_ph find tbp when tbm=0 fall=1
let load_pm_deg = 180 + load_ph
let diff_pm_deg = 180 + diff_ph
let blh_pm_deg = 180 + blh_ph
let blh_fc_khz = blh_fc/1e3
let pms = vector(3)
let pms[0] = load_pm_deg
let pms[1] = diff_pm_deg
let pms[2] = blh_pm_deg
let shaper_pm_deg = vecmin(pms)
echo "load_pm_deg = $&load_pm_deg"
echo "diff_pm_deg = $&diff_pm_deg"
echo "blh_pm_deg = $&blh_pm_deg"
echo "blh_fc_khz = $&blh_fc_khz"
echo "shaper_pm_deg = $&shaper_pm_deg"
.endc
.end
