* glecor iq bench: both paths' gains, their match and the quadrature error at 1 GHz and 100 MHz
.include ../cir/glecor_channel.spice

* One 20 ns window per run, as in the corr bench. The Q path's template is either TPL itself (match)
* or TPL a quarter period of the test frequency late (quad). Every setting also runs a window with no
* echo, which post-processing takes off its echo windows.
.include iq.inc

* tail and quad meters of both paths, replicas at the bench as in the corr bench
ETAILG tail_g 0 xdut.ibg 0 1
ETAILP tail_p 0 xdut.xgm.tp 0 1
ETAILN tail_n 0 xdut.xgm.tn 0 1
ETAILQG tailq_g 0 xdut.ibgq 0 1
ETAILQP tailq_p 0 xdut.xgmq.tp 0 1
ETAILQN tailq_n 0 xdut.xgmq.tn 0 1
VMTAILP tail_p tail_pm 0
VMTAILN tail_n tail_nm 0
VMTAILQP tailq_p tailq_pm 0
VMTAILQN tailq_n tailq_nm 0
XTAILP tail_pm tail_g 0 0 sky130_fd_pr__nfet_01v8 w=121.2 l=0.3 nf=60 ad=17.57 as=18.16 pd=138.6 ps=143.2
XTAILN tail_nm tail_g 0 0 sky130_fd_pr__nfet_01v8 w=121.2 l=0.3 nf=60 ad=17.57 as=18.16 pd=138.6 ps=143.2
XTAILQP tailq_pm tailq_g 0 0 sky130_fd_pr__nfet_01v8 w=121.2 l=0.3 nf=60 ad=17.57 as=18.16 pd=138.6 ps=143.2
XTAILQN tailq_nm tailq_g 0 0 sky130_fd_pr__nfet_01v8 w=121.2 l=0.3 nf=60 ad=17.57 as=18.16 pd=138.6 ps=143.2
EQUADS quad_s 0 vdd 0 1
EQUADG quad_g 0 xdut.ibq 0 1
EQUADP quad_p 0 xdut.xquad.sp 0 1
EQUADN quad_n 0 xdut.xquad.sn 0 1
EQUADQG quadq_g 0 xdut.ibqq 0 1
EQUADQP quadq_p 0 xdut.xquadq.sp 0 1
EQUADQN quadq_n 0 xdut.xquadq.sn 0 1
VMQUADP quad_pm quad_p 0
VMQUADN quad_nm quad_n 0
VMQUADQP quadq_pm quadq_p 0
VMQUADQN quadq_nm quadq_n 0
XQUADP quad_pm quad_g quad_s quad_s sky130_fd_pr__pfet_01v8_lvt w=31 l=1 nf=10 ad=4.495 as=5.394 pd=33.9 ps=40.68
XQUADN quad_nm quad_g quad_s quad_s sky130_fd_pr__pfet_01v8_lvt w=31 l=1 nf=10 ad=4.495 as=5.394 pd=33.9 ps=40.68
XQUADQP quadq_pm quadq_g quad_s quad_s sky130_fd_pr__pfet_01v8_lvt w=31 l=1 nf=10 ad=4.495 as=5.394 pd=33.9 ps=40.68
XQUADQN quadq_nm quadq_g quad_s quad_s sky130_fd_pr__pfet_01v8_lvt w=31 l=1 nf=10 ad=4.495 as=5.394 pd=33.9 ps=40.68

* At 1 GHz the window opens at 10 ns, which reads the same windows as 20 ns within 0.02%, and the step
* limit is 20 ps, which reads the same gains as the corr bench's 5 ps within 0.05% and the same match
* and quadrature error within 0.05 degrees. At 100 MHz a step limit of 100 ps reads the same figures
* as 5 ps within 0.03% and 0.002 degrees.
.tran 20p 40.1n
.control
save v(outp) v(outn) v(outqp) v(outqn) v(amp_ref) v(vdd) i(vdd)
+ i(vmtailp) i(vmtailn) i(vmtailqp) i(vmtailqn) i(vmquadp) i(vmquadn) i(vmquadqp) i(vmquadqn)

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

  * both paths' meters in reset before the first echo window, summed by glecor.post iq
  if run_index = 1
    meas tran tail_p_a avg i(vmtailp) from=5n to=9n
    meas tran tail_n_a avg i(vmtailn) from=5n to=9n
    meas tran tailq_p_a avg i(vmtailqp) from=5n to=9n
    meas tran tailq_n_a avg i(vmtailqn) from=5n to=9n
    meas tran quad_p_a avg i(vmquadp) from=5n to=9n
    meas tran quad_n_a avg i(vmquadn) from=5n to=9n
    meas tran quadq_p_a avg i(vmquadqp) from=5n to=9n
    meas tran quadq_n_a avg i(vmquadqn) from=5n to=9n
    echo "tail_p_a = $&tail_p_a"
    echo "tail_n_a = $&tail_n_a"
    echo "tailq_p_a = $&tailq_p_a"
    echo "tailq_n_a = $&tailq_n_a"
    echo "quad_p_a = $&quad_p_a"
    echo "quad_n_a = $&quad_n_a"
    echo "quadq_p_a = $&quadq_p_a"
    echo "quadq_n_a = $&quadq_n_a"
  end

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
