* glecor wake bench: READY time and the first window's gain against settled windows
.include ../cir/glecor_channel.spice
.include macro.inc

* From the power-down operating point PD falls at 10 ns and READY follows near 396 ns. Four windows
* follow, starting at 420, 445, 470 and 495 ns, each 20 ns long. The settled gain comes from the fourth
* window, once the third agrees with it. A 30 ns reset closes the run and gives the settled O common
* mode, since 5 ns between windows is too short for it to recover. The sequencer can't survive a reset
* of the simulation, so a second channel on the same sequencer takes the echo at 90 degrees in the same
* run.
.param amp=10m freq=1e9

VAMP amp_ref 0 {amp}
RAMP amp_ref 0 1meg
VHALF half 0 {vdd/2}
RHALF half 0 1meg

* platform: supply, power-down, reference, window reset, and the template, static until
* 400 ns (a whole number of periods) so the quiet wake costs few time steps
VDD vdd 0 {vdd}
VPD pd 0 pwl(0 0 1n 0 1.1n {vdd} 10n {vdd} 10.1n 0)
IREF vdd iref pwl(0 0 10n 0 11n 20u)
IREF90 vdd iref90 pwl(0 0 10n 0 11n 20u)
VRSTW rstw 0 pwl(0 {vdd} 420n {vdd} 420.05n 0 440n 0 440.05n {vdd} 445n {vdd} 445.05n 0 465n 0 465.05n {vdd}
+ 470n {vdd} 470.05n 0 490n 0 490.05n {vdd} 495n {vdd} 495.05n 0 515n 0 515.05n {vdd})
VTPL tpl_s 0 pulse(0 {vdd} 400n 50p 50p {0.5/freq-50p} {1/freq})
RTPL tpl_s tpl 50

* Q path asleep: QEN low, TPLQ held low
.param qen=0
VTPLQ tplq 0 0

* echo from 50 ohm a side, absent until after READY
BINP inp_s 0 v = time < 410n ? 0 : amp/2 * sin(2*pi*freq*time)
BINN inn_s 0 v = -v(inp_s)
RINP inp_s inp 50
RINN inn_s inn 50
BINP90 inp90_s 0 v = time < 410n ? 0 : amp/2 * sin(2*pi*freq*time + pi/2)
BINN90 inn90_s 0 v = -v(inp90_s)
RINP90 inp90_s inp90 50
RINN90 inn90_s inn90 50

* the second channel, with drivers and ADC load of its own
xbufen90 en_seq 0 0 vdd vdd en90 sky130_fd_sc_hd__buf_2
xbufrst90 rsti_seq 0 0 vdd vdd rsti90 sky130_fd_sc_hd__buf_2
xbufready90 ready_seq 0 0 vdd vdd ready90 sky130_fd_sc_hd__buf_2
xdut90 vdd 0 inp90 inn90 tpl iref90 en90 rsti90 ready90 outp90 outn90 glecor_channel
RADCP90 outp90 adcp90 100
CADCP90 adcp90 0 1p
RADCN90 outn90 adcn90 100
CADCN90 adcn90 0 1p

* Steps of at most 100 ps. A 5 ps limit held the quiet wake-up at 5 ps too and took about three
* times as long, for a gain within 0.3% at tt and a first-window error within 0.1 points at ss_hot.
.tran 5p 545n 0 100p
.control
save v(outp) v(outn) v(outp90) v(outn90) v(ready) v(half) v(amp_ref) v(xdut.op) v(xdut.on)
run
let amp_v = v(amp_ref)[0]
echo "amp_v = $&amp_v"
meas tran t_ready when v(ready)=v(half) rise=1
let ready_ns = (t_ready - 10n) * 1e9
echo "ready_ns = $&ready_ns"

* O common mode at READY against its mean over the last 5 ns of the closing reset
let ocm = (v(xdut.op) + v(xdut.on)) / 2
meas tran ocm_ready find ocm when v(ready)=v(half) rise=1
meas tran ocm_settled avg ocm from=540n to=545n
let ocm_error_mv = (ocm_ready - ocm_settled) * 1000
echo "ocm_error_mv = $&ocm_error_mv"

let vd = v(outp) - v(outn)
meas tran s1 find vd at=420n
meas tran e1 find vd at=440n
meas tran s3 find vd at=470n
meas tran e3 find vd at=490n
meas tran s4 find vd at=495n
meas tran e4 find vd at=515n
let v0_w1 = e1 - s1
let v0_w3 = e3 - s3
let v0_w4 = e4 - s4
echo "v0_w1 = $&v0_w1"
echo "v0_w3 = $&v0_w3"
echo "v0_w4 = $&v0_w4"

let vq = v(outp90) - v(outn90)
meas tran q1 find vq at=420n
meas tran f1 find vq at=440n
meas tran q3 find vq at=470n
meas tran f3 find vq at=490n
meas tran q4 find vq at=495n
meas tran f4 find vq at=515n
let v90_w1 = f1 - q1
let v90_w3 = f3 - q3
let v90_w4 = f4 - q4
echo "v90_w1 = $&v90_w1"
echo "v90_w3 = $&v90_w3"
echo "v90_w4 = $&v90_w4"
.endc
.end
