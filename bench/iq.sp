* glecor iq bench: both paths' gains, their match and the quadrature error at 1 GHz and 100 MHz
.include ../cir/glecor_channel.spice

* One 20 ns window per run, as in the corr bench. The Q path's template is either TPL itself (match)
* or TPL a quarter period of the test frequency late (quad). Every setting also runs a window with no
* echo, which post-processing takes off its echo windows.
.include iq.inc

* At 1 GHz the window opens at 10 ns, which reads the same windows as 20 ns within 0.02%, and the step
* limit is 20 ps, which reads the same gains as the corr bench's 5 ps within 0.05% and the same match
* and quadrature error within 0.05 degrees. At 100 MHz a step limit of 100 ps reads the same figures
* as 5 ps within 0.03% and 0.002 degrees.
.tran 20p 40.1n
.control
save v(outp) v(outn) v(outqp) v(outqn) v(amp_ref) v(vdd) i(vdd)

* runs: frequency, Q template a quarter period late, echo on, echo phase, window start, step limit
compose run_freqs values 1e9 1e9 1e9 1e9 1e9 1e9 100e6 100e6 100e6 100e6 100e6 100e6
compose run_lates values 0 0 0 1 1 1 0 0 0 1 1 1
compose run_echoes values 0 1 1 0 1 1 0 1 1 0 1 1
compose run_phases values 0 0 90 0 0 90 0 0 90 0 0 90
compose run_starts values 10n 10n 10n 10n 10n 10n 20n 20n 20n 20n 20n 20n
compose run_limits values 20p 20p 20p 20p 20p 20p 100p 100p 100p 100p 100p 100p
let run_index = 0
foreach label match_zero_hi match_0_hi match_90_hi quad_zero_hi quad_0_hi quad_90_hi match_zero_lo match_0_lo match_90_lo quad_zero_lo quad_0_lo quad_90_lo
  let run_freq_v = run_freqs[run_index]
  let late_v = run_lates[run_index]
  let echo_v = run_echoes[run_index]
  let phase_v = run_phases[run_index]
  let start_v = run_starts[run_index]
  let end_v = start_v + 20n
  let stop_v = end_v + 0.1n
  let limit_v = run_limits[run_index]
  alterparam run_freq = $&run_freq_v
  alterparam late = $&late_v
  alterparam echo = $&echo_v
  alterparam phase = $&phase_v
  alterparam window_start = $&start_v
  reset
  tran 20p $&stop_v 0 $&limit_v

  let vi = v(outp) - v(outn)
  let vq = v(outqp) - v(outqn)
  meas tran i_start find vi at=$&start_v
  meas tran i_end find vi at=$&end_v
  meas tran q_start find vq at=$&start_v
  meas tran q_end find vq at=$&end_v
  let i_window = i_end - i_start
  let q_window = q_end - q_start
  echo "i_$label = $&i_window"
  echo "q_$label = $&q_window"

  * supply power over the window, I and Q at 1 GHz in quadrature
  if run_index = 4
    let supply = -i(vdd) * v(vdd)
    meas tran power_w avg supply from=$&start_v to=$&end_v
    let power_mw = power_w * 1000
    echo "power_mw = $&power_mw"
  end
  let run_index = run_index + 1
end
let amp_v = v(amp_ref)[0]
echo "amp_v = $&amp_v"
.endc
.end
