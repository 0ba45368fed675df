latis swings, every node at 10 and 100 fC at the default tuning
.include benches/fixture.spice

vcal cal_src 0 0
vcen calen_src 0 0

.control
.include benches/nodes.spice

alterparam qin = 10e-15
reset
tran 0.1n 300n 0 0.25n
wrdata swings_10fc.txt $channel_waves

alterparam qin = 100e-15
reset
tran 0.1n 300n 0 0.25n
wrdata swings_100fc.txt $channel_waves
.endc
.end
