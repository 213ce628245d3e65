* 200 kHz component of v(vref) over 10 whole periods (50 to 100 us), mean taken out; prints ripple_uv or stops the run
meas tran ripple_window_mean avg v(vref) from=50u to=100u
meas tran ripple_window_pp pp v(vref) from=50u to=100u
let ripple_run_end = time[length(time) - 1]

* A failed meas leaves an empty vector, which compares false, so we test for success.
if (ripple_window_pp >= 0) and (ripple_run_end > 99.999u)
  let ripple_cosine = (v(vref) - ripple_window_mean) * cos(2 * pi * 200e3 * time)
  let ripple_sine = (v(vref) - ripple_window_mean) * sin(2 * pi * 200e3 * time)
  meas tran ripple_in_phase integ ripple_cosine from=50u to=100u
  meas tran ripple_quadrature integ ripple_sine from=50u to=100u
  let ripple = 2 / 50u * sqrt(ripple_in_phase^2 + ripple_quadrature^2) * 1e6
  echo "ripple_uv = $&ripple"
else
  echo "no ripple figure: v(vref) is missing or does not cover 50 to 100 us"
  quit 1
end
