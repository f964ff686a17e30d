* glecor typ bench: the macro wakes from power-down and correlates two windows at 1 GHz
.include ../cir/glecor_channel.spice
.include macro.inc

* PD rises at 1 ns, so that the sequencer's flops see the edge of their asynchronous reset, and falls at
* 10 ns. READY follows near 396 ns. Window one runs from 420 to 440 ns with the echo at
* 0 degrees, window two from 445 to 465 ns at 90 degrees. The measures below use the same times.
.param amp=10m freq=1e9

* echo amplitude and half supply, read back for the figures
VAMP amp_ref 0 {amp}
RAMP amp_ref 0 1meg
VHALF half 0 {vdd/2}
RHALF half 0 1meg

* platform: supply, power-down, reference, window reset, and the template, static until
* 400 ns (a whole number of periods) so the quiet wake costs few time steps
VDD vdd 0 {vdd}
VPD pd 0 pwl(0 0 1n 0 1.1n {vdd} 10n {vdd} 10.1n 0)
IREF vdd iref pwl(0 0 10n 0 11n 20u)
VRSTW rstw 0 pwl(0 {vdd} 420n {vdd} 420.05n 0 440n 0 440.05n {vdd} 445n {vdd} 445.05n 0 465n 0 465.05n {vdd})
VTPL tpl_s 0 pulse(0 {vdd} 400n 50p 50p {0.5/freq-50p} {1/freq})
RTPL tpl_s tpl 50

* Q path asleep: QEN low, TPLQ held low
.param qen=0
VTPLQ tplq 0 0

* echo from 50 ohm a side, absent until after READY
BINP inp_s 0 v = time < 410n ? 0 : amp/2 * sin(2*pi*freq*time + (time > 442.5n ? pi/2 : 0))
BINN inn_s 0 v = -v(inp_s)
RINP inp_s inp 50
RINN inn_s inn 50

* Steps of at most 100 ps. A 5 ps limit held the quiet wake-up at 5 ps too and took about three
* times as long, for a gain within 0.3% at tt and a first-window error within 0.1 points at ss_hot.
.tran 5p 465.1n 0 100p
.control
save v(outp) v(outn) v(ready) v(half) v(amp_ref) i(vdd)
run
let amp_v = v(amp_ref)[0]
echo "amp_v = $&amp_v"
let vd = v(outp) - v(outn)
meas tran s0 find vd at=420n
meas tran e0 find vd at=440n
meas tran s90 find vd at=445n
meas tran e90 find vd at=465n
let v0 = e0 - s0
let v90 = e90 - s90
echo "v0 = $&v0"
echo "v90 = $&v90"
let supply = -i(vdd) * v(half) * 2
meas tran power_w avg supply from=420n to=440n
let power_mw = power_w * 1000
echo "power_mw = $&power_mw"
meas tran t_ready when v(ready)=v(half) rise=1
let ready_ns = (t_ready - 10n) * 1e9
echo "ready_ns = $&ready_ns"
.endc
.end
