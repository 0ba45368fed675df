* shared cell sweeps; the deck names the cell xc, its output ammeter vo and the source behind it
set noprintscale
op
let itail = @n.xc.xt1.nsg13_lv_pmos[ids]
let itail = abs(itail)
let vout_op = v(out)
let temp_c = v(temp_c)
echo "itail = $&itail"
echo "vout_op = $&vout_op"
echo "temp_c = $&temp_c"

* transfer: vd from -0.4 to 0.4 V, current out of the cell into vo
dc vd -0.4 0.4 0.5m
let vin = v(inp) - v(inn)
let iout = i(vo)
print vin iout > transfer.txt

* output conductance: the held level moved 50 mV either way
dc vo -0.05 0.05 1m
let vout = v(out)
let iout = i(vo)
print vout iout > outcond.txt

* transconductance phase: the delay that the cell adds to every loop it closes
ac dec 10 1e6 1e8
let g = i(vo)
let gph = 180*cph(g)/pi
meas ac gm_ph_10mhz_deg find gph at=10e6
meas ac gm_ph_30mhz_deg find gph at=30e6

* output current noise, through hn
noise v(nout) vd dec 10 1e4 1e8
setplot previous
let inoise = onoise_spectrum
print frequency inoise > noise.txt
