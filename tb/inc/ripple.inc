* 200 kHz component of v(vref) over 10 whole periods (50 to 100 us), mean and trend taken out
* The including deck sets the variable drift_limit_uv. A run whose straight-line
* fit over the window moves by more than that has not settled, so it stops
* without a figure.
if $?drift_limit_uv = 0
  echo "no ripple figure: the deck sets no drift_limit_uv"
  quit 1
end
meas tran ripple_window_mean avg v(vref) from=50u to=100u
meas tran ripple_window_pp pp v(vref) from=50u to=100u
let ripple_run_end = time[length(time) - 1]

* A failed meas leaves an empty vector, which compares false, so we test for success.
if (ripple_window_pp >= 0) and (ripple_run_end > 99.999u)

  * Straight line fitted together with the window's Fourier series of 100 kHz
  * fundamental up to 400 kHz, which are orthogonal to each other and to the
  * mean over the 50 us but not to the line. A settling ramp of slope a would
  * otherwise put 2a / (2 pi 200 kHz) into the 200 kHz sine term.
  let ripple_offset = v(vref) - ripple_window_mean
  let ripple_lever = time - 75u
  let ripple_lever_offset = ripple_lever * ripple_offset
  meas tran ripple_lever_signal integ ripple_lever_offset from=50u to=100u
  let ripple_lever_norm = 50u * 50u * 50u / 12
  foreach ripple_frequency 100e3 200e3 300e3 400e3
    let ripple_cos_wave = cos(2 * pi * $ripple_frequency * time)
    let ripple_sin_wave = sin(2 * pi * $ripple_frequency * time)
    let ripple_product = ripple_lever * ripple_cos_wave
    meas tran ripple_lever_cos integ ripple_product from=50u to=100u
    let ripple_product = ripple_lever * ripple_sin_wave
    meas tran ripple_lever_sin integ ripple_product from=50u to=100u
    let ripple_product = ripple_offset * ripple_cos_wave
    meas tran ripple_signal_cos integ ripple_product from=50u to=100u
    let ripple_product = ripple_offset * ripple_sin_wave
    meas tran ripple_signal_sin integ ripple_product from=50u to=100u
    let ripple_lever_norm = ripple_lever_norm - (ripple_lever_cos^2 + ripple_lever_sin^2) / 25u
    let ripple_lever_signal = ripple_lever_signal - (ripple_lever_cos * ripple_signal_cos + ripple_lever_sin * ripple_signal_sin) / 25u
    if $ripple_frequency = 200e3
      let ripple_lever_cos_200 = ripple_lever_cos
      let ripple_lever_sin_200 = ripple_lever_sin
      let ripple_signal_cos_200 = ripple_signal_cos
      let ripple_signal_sin_200 = ripple_signal_sin
    end
  end
  let ripple_slope = ripple_lever_signal / ripple_lever_norm
  let ripple_drift = ripple_slope * 50u
  let ripple_drift_uv = ripple_drift * 1e6
  if abs(ripple_drift_uv) gt $drift_limit_uv
    echo "wrong state: v(vref) drifts by $&ripple_drift_uv uV over the window"
    quit 1
  end

  * 200 kHz amplitude with the line's share taken out
  let ripple_in_phase = ripple_signal_cos_200 - ripple_slope * ripple_lever_cos_200
  let ripple_quadrature = ripple_signal_sin_200 - ripple_slope * ripple_lever_sin_200
  let ripple = 2 / 50u * sqrt(ripple_in_phase^2 + ripple_quadrature^2) * 1e6
  echo "ripple_uv = $&ripple"
  echo "vref_drift_uv = $&ripple_drift_uv"
else
  echo "no ripple figure: v(vref) is missing or does not cover 50 to 100 us"
  quit 1
end
