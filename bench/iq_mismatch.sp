* glecor iq mismatch bench: the paths' match at 1 GHz and each path's zero-input output
.include ../cir/glecor_channel.spice

* The same template on TPL and TPLQ, one window with no echo and one each with the echo at 0 and
* 90 degrees. The no-echo window is taken off the others, since each path's own offset would move
* the phase by degrees.
.include iq.inc

* The window opens at 10 ns, which reads the same windows as 20 ns within 0.02% at 1 GHz.
.tran 20p 30.1n
.control
save v(outp) v(outn) v(outqp) v(outqn)
alterparam window_start = 10n

compose run_echoes values 0 1 1
compose run_phases values 0 0 90
let run_index = 0
foreach label match_zero_hi match_0_hi match_90_hi
  let echo_v = run_echoes[run_index]
  let phase_v = run_phases[run_index]
  alterparam echo = $&echo_v
  alterparam phase = $&phase_v
  reset
  run

  let vi = v(outp) - v(outn)
  let vq = v(outqp) - v(outqn)
  meas tran i_start find vi at=10n
  meas tran i_end find vi at=30n
  meas tran q_start find vq at=10n
  meas tran q_end find vq at=30n
  let i_window = i_end - i_start
  let q_window = q_end - q_start
  echo "i_$label = $&i_window"
  echo "q_$label = $&q_window"

  * zero-input output, as the offset bench reads it
  if run_index = 0
    let vout_i_mv = i_end * 1000
    let vout_q_mv = q_end * 1000
    echo "vout_i_mv = $&vout_i_mv"
    echo "vout_q_mv = $&vout_q_mv"
  end
  let run_index = run_index + 1
end
.endc
.end
