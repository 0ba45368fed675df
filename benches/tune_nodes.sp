latis tune_nodes, every node at 30 fC with itune trimmed to 25 ns and to 40 ns
.include benches/fixture.spice

vcal cal_src 0 0
vcen calen_src 0 0

.control
.include benches/nodes.spice

* short end of the window
set trim_tp_ns = 25
.include benches/trim.spice
let itune_25ns_ua = trim_itune*1e6
let tp_25ns_ns = trim_tp*1e9
echo "itune_25ns_ua = $&itune_25ns_ua"
echo "tp_25ns_ns = $&tp_25ns_ns"
reset
tran 0.1n 400n 0 0.25n
wrdata tune_nodes_25ns.txt $channel_waves

* long end
set trim_tp_ns = 40
.include benches/trim.spice
let itune_40ns_ua = trim_itune*1e6
let tp_40ns_ns = trim_tp*1e9
echo "itune_40ns_ua = $&itune_40ns_ua"
echo "tp_40ns_ns = $&tp_40ns_ns"
reset
tran 0.1n 400n 0 0.25n
wrdata tune_nodes_40ns.txt $channel_waves
.endc
.end
