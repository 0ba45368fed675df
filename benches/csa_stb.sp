latis csa_stb, loop gain of the csa alone with its detector, its cd load and its bias sink
xcsa in y vdd 0 ib d csa

vdd vdd 0 {vdd}

* detector pad, 35 pF with a 5 Ohm trace; 30 fC as a 1 ns pulse for the step at y
cdet det 0 35p
rtr det in 5
iq 0 det pulse(0 30u 100n 0.5n 0.5n 0.5n 1) ac 0

* cd of the differentiator into a node held at vref_d (0.40 V at tt), which also takes pz
xcd y d cap_cmim w=63.2u l=63.2u
vd d 0 0.4

* ib_csa, a 10 uA sink with 10 MOhm source resistance
iib ib 0 10u
rib ib 0 10meg

* same two-port return ratio as the channel's stb bench, from currents into in and into x
iprobe_in 0 in dc 0 ac 0
iprobe_x 0 xcsa.x dc 0 ac 0

* rshunt as in the channel's stb bench, for the ac operating point at ss_cold
.option method=gear reltol=1e-4 rshunt=1e12
.control
alter iprobe_in acmag=1
ac dec 40 1e3 1e10
set csa_run = $curplot
let z11 = v(in)
let z21 = v(xcsa.x)
alter iprobe_in acmag=0
alter iprobe_x acmag=1
ac dec 40 1e3 1e10
let z12 = v(in)
let z22 = v(xcsa.x)
let tc = z12*(z12 - {$csa_run}.z21)/({$csa_run}.z11*z22 - z12*z12)
let tcm = mag(tc)
let tcp = 180*cph(tc)/pi
meas ac csa_fc when tcm=1 fall=1
meas ac csa_ph find tcp at=csa_fc
let csa_pm_deg = 180 + csa_ph - 360*ceil(csa_ph/360)
let csa_fc_mhz = csa_fc/1e6
echo "csa_pm_deg = $&csa_pm_deg"
echo "csa_fc_mhz = $&csa_fc_mhz"
alter iprobe_x acmag=0

* 30 fC step at y, printed and not judged
save v(y)
tran 0.2n 1.5u 0 1n
meas tran ybase find v(y) at=99n
meas tran ylow min v(y) from=100n to=1.5u
let y_step_mv = (ybase - ylow)*1000
echo "y_step_mv = $&y_step_mv"
.endc
.end
