kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "rows judge benches"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -20
res = "wcs"

[[spec]]
name = "gain"
figure = "lin.gain_mv_fc"
min = 2.5
