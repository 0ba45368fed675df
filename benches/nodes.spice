* channel nets saved by the record benches, in signal order
set channel_nodes = ( xdut.xcsa.x xdut.y xdut.d xdut.xlp1.na xdut.n2 xdut.xlp2.na xdut.n4 out )
set channel_waves = ""
foreach node $channel_nodes
  save v($node)
  set channel_waves = ( $channel_waves v($node) )
end
set wr_singlescale
set wr_vecnames
