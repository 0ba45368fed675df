latis power, idle supply current at the default tuning, and the current of every block
.include benches/fixture.spice
.include benches/supplies.spice

vcal cal_src 0 0
vcen calen_src 0 0

* twin of the channel with a zero-volt source in each block's supply pin, driven as the fixture
* drives xdut. ngspice reads no supply current of an instance inside the channel, so the block
* currents come from the twin while power_mw stays the channel's own.
xtwin twin_in twin_out twin_ibias twin_itune twin_calin twin_calen twin_vdd 0 latis_supplies
vtwin twin_vdd 0 pwl(0 {s0*vdd} {tramp} {vdd})
ctwin_det twin_det 0 35p
rtwin_tr twin_det twin_in 5 noisy=0
itwin_q 0 twin_det pulse(0 {qin/1n} {tq} 0.5n 0.5n 0.5n {tper})
itwin_ib twin_ibias 0 pwl(0 {s0*10u} {tramp} 10u)
rtwin_ib twin_ibias 0 10meg noisy=0
itwin_it twin_itune 0 pwl(0 {s0*itune} {tramp} {itune})
rtwin_it twin_itune 0 10meg noisy=0
rtwin_cal cal_src twin_calin 50 noisy=0
rtwin_cen calen_src twin_calen 50 noisy=0
ctwin_l twin_out 0 10p

.control
.include benches/supplies_blocks.spice
save i(vdd) v(vdd)
foreach block $supply_blocks
  save i(v.xtwin.vsupply_{$block})
end
tran 1n 2u

meas tran iavg avg i(vdd) from=1u to=2u
meas tran vsup avg v(vdd) from=1u to=2u
let power_mw = -iavg*vsup*1000
let supply_ua = -iavg*1e6
echo "power_mw = $&power_mw"
echo "supply_ua = $&supply_ua"

* block currents, each measure under its own name, because a failed measure keeps an old value
let block_sum_ua = 0
foreach block $supply_blocks
  meas tran supply_{$block} avg i(v.xtwin.vsupply_{$block}) from=1u to=2u
  let block_ua = supply_{$block}*1e6
  let block_sum_ua = block_sum_ua + block_ua
  echo "{$block}_ua = $&block_ua"
end

* the blocks of the twin must add up to the channel's own current
let block_sum_error_pct = (block_sum_ua - supply_ua)/supply_ua*100
echo "block_sum_error_pct = $&block_sum_error_pct"
if abs(block_sum_error_pct) > 0.1
  echo "Error: block currents add up to $&block_sum_ua uA against $&supply_ua uA"
  quit 1
end
.endc
.end
