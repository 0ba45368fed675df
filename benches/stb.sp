latis stb, loop gains of the csa and of every other feedback amplifier
.include benches/fixture.spice

vcal cal_src 0 0
vcen calen_src 0 0

* csa loop from the two-port seen by currents into in and into its output node x. with a
* reciprocal feedback path between them (cf; rf's share is below 1e-3 of cf's above 1 MHz) the
* return ratio of the amplifier is t = z12 (z12 - z21) / (z11 z22 - z12^2).
iprobe_in 0 in dc 0 ac 0
iprobe_x 0 xdut.xcsa.x dc 0 ac 0

* every other loop is a follower of a net, so a current into that net gives its loop gain as
* t = h/(1 - h), with h the loop node's response over the net's: the cd driver follows x, the
* cell loads of d, na1, n2 and na2 follow their references, n4's tap t4 follows vref4 (both taken
* from the divider's lower end vref4d) and the holder follows vrefg.
iprobe_d 0 xdut.vref_d dc 0 ac 0
iprobe_1 0 xdut.vref1 dc 0 ac 0
iprobe_2 0 xdut.vref2 dc 0 ac 0
iprobe_3 0 xdut.vref3 dc 0 ac 0
iprobe_4 0 xdut.vref4 dc 0 ac 0
iprobe_g 0 xdut.vrefg dc 0 ac 0

* every node has 1 TOhm to ground (rshunt): at ss_cold the operating point, which each ac analysis
* finds afresh, failed gmin stepping, source stepping and the transient op with the channel's
* devices in one netlist order and passed in another; with rshunt it converges, and the margins
* move by less than 0.01 deg
.option method=gear reltol=1e-4 rshunt=1e12
.control
* a phase is taken into (-360, 0] before its margin, since cph starts where the low-frequency
* t lies, at 0 or 180 deg
* the probes are switched with alter; alterparam on an ac value does not take effect here
alter iq acmag=0

* csa, current into in, then into x
alter iprobe_in acmag=1
ac dec 40 1e3 1e10
set csa_run = $curplot
let z11 = v(in)
let z21 = v(xdut.xcsa.x)
alter iprobe_in acmag=0
alter iprobe_x acmag=1
ac dec 40 1e3 1e10
let z12 = v(in)
let z22 = v(xdut.xcsa.x)
let tc = z12*(z12 - {$csa_run}.z21)/({$csa_run}.z11*z22 - z12*z12)
let tcm = mag(tc)
let tcp = 180*cph(tc)/pi
meas ac csa_fc when tcm=1 fall=1
meas ac csa_ph find tcp at=csa_fc
let csa_pm_deg = 180 + csa_ph - 360*ceil(csa_ph/360)
let csa_fc_mhz = csa_fc/1e6
echo "csa_pm_deg = $&csa_pm_deg"
echo "csa_fc_mhz = $&csa_fc_mhz"

* cd driver, from the same run
let h = v(xdut.y)/v(xdut.xcsa.x)
let t = h/(1 - h)
let tm = mag(t)
let tp = 180*cph(t)/pi
meas ac driver_fc when tm=1 fall=1
meas ac driver_ph find tp at=driver_fc
let driver_pm_deg = 180 + driver_ph - 360*ceil(driver_ph/360)
let driver_fc_mhz = driver_fc/1e6
echo "driver_pm_deg = $&driver_pm_deg"
echo "driver_fc_mhz = $&driver_fc_mhz"
set pm_driver = $&driver_pm_deg
alter iprobe_x acmag=0

* follower loops, one injection at a time
alter iprobe_d acmag=1
ac dec 20 10 1e10
let h = v(xdut.d)/v(xdut.vref_d)
let t = h/(1 - h)
let tm = mag(t)
let tp = 180*cph(t)/pi
meas ac d_fc when tm=1 fall=1
meas ac d_ph find tp at=d_fc
let d_pm_deg = 180 + d_ph - 360*ceil(d_ph/360)
let d_fc_khz = d_fc/1e3
echo "d_pm_deg = $&d_pm_deg"
echo "d_fc_khz = $&d_fc_khz"
set pm_d = $&d_pm_deg
alter iprobe_d acmag=0

alter iprobe_1 acmag=1
ac dec 20 10 1e10
let h = v(xdut.na1)/v(xdut.vref1)
let t = h/(1 - h)
let tm = mag(t)
let tp = 180*cph(t)/pi
meas ac na1_fc when tm=1 fall=1
meas ac na1_ph find tp at=na1_fc
let na1_pm_deg = 180 + na1_ph - 360*ceil(na1_ph/360)
let na1_fc_khz = na1_fc/1e3
echo "na1_pm_deg = $&na1_pm_deg"
echo "na1_fc_khz = $&na1_fc_khz"
set pm_na1 = $&na1_pm_deg
alter iprobe_1 acmag=0

alter iprobe_2 acmag=1
ac dec 20 10 1e10
let h = v(xdut.n2)/v(xdut.vref2)
let t = h/(1 - h)
let tm = mag(t)
let tp = 180*cph(t)/pi
meas ac n2_fc when tm=1 fall=1
meas ac n2_ph find tp at=n2_fc
let n2_pm_deg = 180 + n2_ph - 360*ceil(n2_ph/360)
let n2_fc_khz = n2_fc/1e3
echo "n2_pm_deg = $&n2_pm_deg"
echo "n2_fc_khz = $&n2_fc_khz"
set pm_n2 = $&n2_pm_deg
alter iprobe_2 acmag=0

alter iprobe_3 acmag=1
ac dec 20 10 1e10
let h = v(xdut.na2)/v(xdut.vref3)
let t = h/(1 - h)
let tm = mag(t)
let tp = 180*cph(t)/pi
meas ac na2_fc when tm=1 fall=1
meas ac na2_ph find tp at=na2_fc
let na2_pm_deg = 180 + na2_ph - 360*ceil(na2_ph/360)
let na2_fc_khz = na2_fc/1e3
echo "na2_pm_deg = $&na2_pm_deg"
echo "na2_fc_khz = $&na2_fc_khz"
set pm_na2 = $&na2_pm_deg
alter iprobe_3 acmag=0

alter iprobe_4 acmag=1
ac dec 20 10 1e10
let h = (v(xdut.xlp2.t4) - v(xdut.vref4d))/(v(xdut.vref4) - v(xdut.vref4d))
let t = h/(1 - h)
let tm = mag(t)
let tp = 180*cph(t)/pi
meas ac n4_fc when tm=1 fall=1
meas ac n4_ph find tp at=n4_fc
let n4_pm_deg = 180 + n4_ph - 360*ceil(n4_ph/360)
let n4_fc_khz = n4_fc/1e3
echo "n4_pm_deg = $&n4_pm_deg"
echo "n4_fc_khz = $&n4_fc_khz"
set pm_n4 = $&n4_pm_deg
alter iprobe_4 acmag=0

alter iprobe_g acmag=1
ac dec 20 10 1e10
let h = v(xdut.gate)/v(xdut.vrefg)
let t = h/(1 - h)
let tm = mag(t)
let tp = 180*cph(t)/pi
meas ac gate_fc when tm=1 fall=1
meas ac gate_ph find tp at=gate_fc
let gate_pm_deg = 180 + gate_ph - 360*ceil(gate_ph/360)
let gate_fc_khz = gate_fc/1e3
echo "gate_pm_deg = $&gate_pm_deg"
echo "gate_fc_khz = $&gate_fc_khz"
set pm_gate = $&gate_pm_deg
alter iprobe_g acmag=0

* the least margin of every loop but the csa's: the cd driver, the five cell loads and the holder
compose pms values $pm_driver $pm_d $pm_na1 $pm_n2 $pm_na2 $pm_n4 $pm_gate
let shaper_pm_deg = vecmin(pms)
echo "shaper_pm_deg = $&shaper_pm_deg"
.endc
.end
