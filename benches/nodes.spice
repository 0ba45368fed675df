* channel nets saved by the record benches, in signal order
set channel_nodes = ( xdut.xcsa.x xdut.y xdut.d xdut.na1 xdut.n2 xdut.na2 xdut.n4 xdut.xlp2.t4 out )
set channel_waves = ""
foreach node $channel_nodes
  save v($node)
  set channel_waves = ( $channel_waves v($node) )
end
set wr_singlescale
set wr_vecnames
