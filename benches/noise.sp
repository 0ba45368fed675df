latis noise, itune trimmed to 30 ns, output noise over the 2 fC small-signal peak
.include benches/fixture.spice

vcal cal_src 0 0
vcen calen_src 0 0

.control
save v(out)
let peak2 = vector(2)

* itune trimmed to 30 ns
set trim_tp_ns = 30
.include benches/trim.spice
let itune_ua = trim_itune*1e6
let tp_trim_ns = trim_tp*1e9
echo "itune_ua = $&itune_ua"
echo "tp_trim_ns = $&tp_trim_ns"

* small-signal gain from 2 fC
alterparam qin = 2e-15
reset
tran 0.1n 300n 0 0.25n
meas tran base find v(out) at=99n
meas tran vmax max v(out) from=100n to=300n
let peak2[0] = vmax - base
let peak2_mv = peak2[0]*1000
echo "peak2_mv = $&peak2_mv"

* integrated output noise, 1 kHz to 1 GHz
reset
noise v(out) iq dec 20 1k 1g 1
print all > noise_all.txt
let vn_uv = onoise_total*1e6
let enc_e = onoise_total/(peak2[0]/(2e-15/1.602177e-19))
echo "vnoise_uv = $&vn_uv"
echo "enc_e = $&enc_e"
.endc
.end
