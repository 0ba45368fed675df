* top level with every card that the twin must handle
.include spice/diff.spice

.subckt other a vdd vss
xinner a vdd vss blk
.ends other

.subckt latis in out vdd VSS
* blocks
xa in mid vdd VSS blk p=1
xb mid
+ out VDD vss blk2 $ continued card
cdec vdd vss 1p
xc mid out vss passive
.ends latis
