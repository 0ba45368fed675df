* secant trim of ln(itune) against ln(tp), four transients aimed at trim_tp_ns
* itune stays at the last point, whose current, peaking time and 30 fC amplitude are left in
* trim_itune, trim_tp and trim_peak.
* the vectors are made in the const plot, because a vector made in a transient's plot is lost at
* the next transient.
setplot const
let trim_target = $trim_tp_ns*1e-9
let trim_x = vector(4)
let trim_y = vector(4)
let trim_amplitude = vector(4)
let trim_x[0] = ln(10e-6)
let trim_k = 0
while trim_k < 4
  let trim_i = exp(trim_x[trim_k])
  alterparam itune = $&trim_i
  reset
  tran 0.1n 250n 0 0.25n
  meas tran trim_tmax max_at v(out) from=100n to=250n
  meas tran trim_vmax max v(out) from=100n to=250n
  meas tran trim_base find v(out) at=99n
  let trim_y[trim_k] = ln((trim_tmax - 100.75n)/trim_target)
  let trim_amplitude[trim_k] = trim_vmax - trim_base
  if trim_k = 0
    let trim_x[1] = trim_x[0] + trim_y[0]/0.6
  end
  if trim_k > 0
    if trim_k < 3
      let trim_dy = trim_y[trim_k] - trim_y[trim_k-1]
      if abs(trim_dy) > 1e-4
        let trim_x[trim_k+1] = trim_x[trim_k] - trim_y[trim_k]*(trim_x[trim_k] - trim_x[trim_k-1])/trim_dy
      else
        let trim_x[trim_k+1] = trim_x[trim_k]
      end
    end
  end
  let trim_k = trim_k + 1
end
setplot const
let trim_itune = exp(trim_x[3])
let trim_tp = trim_target*exp(trim_y[3])
let trim_peak = trim_amplitude[3]
