* glecor iq wake bench: READY and each path's first window after READY, in I and Q mode
.include ../cir/glecor_channel.spice
.include macro.inc

* PD falls at 10 ns, and READY rises 35 ns plus cnt_bias + cnt_cm cycles of CLK from the start, so the
* windows follow the counts of the macro: the first opens 25 ns after READY, and four more follow
* after 5 ns resets each, as in the wake bench. The fourth window stands for settled gain, with the
* echo at phase, and the fifth has the echo at phase + 90 degrees. Both paths take the same template,
* so one echo phase near their settled peak serves both. The iq_wake command bench finds that phase
* and sets it.
.param amp=10m freq=1e9 qen=1 phase=0
.param first = {35n + 10n * (cnt_bias + cnt_cm) + 25n}

* echo amplitude, half supply and the first window's start in ns, read back by the measures
VAMP amp_ref 0 {amp}
RAMP amp_ref 0 1meg
VHALF half 0 {vdd/2}
RHALF half 0 1meg
VFIRST first_ref 0 {first * 1e9}
RFIRST first_ref 0 1meg

* platform: supply, power-down, reference, window reset, and the template on TPL and TPLQ, static until
* 20 ns before the first window (a whole number of periods) so the quiet wake costs few time steps
VDD vdd 0 {vdd}
VPD pd 0 pwl(0 0 1n 0 1.1n {vdd} 10n {vdd} 10.1n 0)
IREF vdd iref pwl(0 0 10n 0 11n 20u)
VRSTW rstw 0 pwl(0 {vdd} {first} {vdd} {first + 50p} 0 {first + 20n} 0 {first + 20.05n} {vdd}
+ {first + 25n} {vdd} {first + 25.05n} 0 {first + 45n} 0 {first + 45.05n} {vdd}
+ {first + 50n} {vdd} {first + 50.05n} 0 {first + 70n} 0 {first + 70.05n} {vdd}
+ {first + 75n} {vdd} {first + 75.05n} 0 {first + 95n} 0 {first + 95.05n} {vdd}
+ {first + 100n} {vdd} {first + 100.05n} 0 {first + 120n} 0 {first + 120.05n} {vdd})
VTPL tpl_s 0 pulse(0 {vdd} {first - 20n} 50p 50p {0.5/freq-50p} {1/freq})
RTPL tpl_s tpl 50
VTPLQ tplq_s 0 pulse(0 {vdd} {first - 20n} 50p 50p {0.5/freq-50p} {1/freq})
RTPLQ tplq_s tplq 50

* echo from 50 ohm a side, absent until after READY, turned 90 degrees for the last window
BINP inp_s 0 v = time < {first - 10n} ? 0 : amp/2 * sin(2*pi*freq*time + pi/180 * (time < {first + 97.5n} ? {phase} : {phase + 90}))
BINN inn_s 0 v = -v(inp_s)
RINP inp_s inp 50
RINN inn_s inn 50

* A step limit of 100 ps reads the first-window errors within 0.02 points of 25 ps, at two thirds of
* the time, since both windows see the same steps.
.tran 5p {first + 120.1n} 0 100p
.control
save v(outp) v(outn) v(outqp) v(outqn) v(ready) v(half) v(amp_ref) v(first_ref)
run
let amp_v = v(amp_ref)[0]
echo "amp_v = $&amp_v"
meas tran t_ready when v(ready)=v(half) rise=1
let ready_ns = (t_ready - 10n) * 1e9
echo "ready_ns = $&ready_ns"

* window edges, and the first window's lead over READY
let first = v(first_ref)[0] * 1e-9
let first_end = first + 20n
let second = first + 75n
let second_end = first + 95n
let third = first + 100n
let third_end = first + 120n
let ready_margin_ns = (first - t_ready) * 1e9
echo "ready_margin_ns = $&ready_margin_ns"

let vi = v(outp) - v(outn)
let vq = v(outqp) - v(outqn)
meas tran i1_start find vi at=$&first
meas tran i1_end find vi at=$&first_end
meas tran q1_start find vq at=$&first
meas tran q1_end find vq at=$&first_end
meas tran i2_start find vi at=$&second
meas tran i2_end find vi at=$&second_end
meas tran q2_start find vq at=$&second
meas tran q2_end find vq at=$&second_end
meas tran i3_start find vi at=$&third
meas tran i3_end find vi at=$&third_end
meas tran q3_start find vq at=$&third
meas tran q3_end find vq at=$&third_end
let i_first = i1_end - i1_start
let q_first = q1_end - q1_start
let i_settled = i2_end - i2_start
let q_settled = q2_end - q2_start
let i_settled_90 = i3_end - i3_start
let q_settled_90 = q3_end - q3_start
echo "i_first = $&i_first"
echo "q_first = $&q_first"
echo "i_settled = $&i_settled"
echo "q_settled = $&q_settled"
echo "i_settled_90 = $&i_settled_90"
echo "q_settled_90 = $&q_settled_90"
.endc
.end
