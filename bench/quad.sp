* glecor quad bench: commutated current gain at 1 GHz from the template drivers
.include ../cir/glecor_quad.spice
.include ../cir/glecor_tdrv.spice

* The corr bench's 10 mV puts about 75 uA a side into X, so 0.1 mA keeps the quad in its linear range.
.param freq=1e9 phase=0 iamp=0.1m tshift=0
.csparam freq={freq}

* integrator input stand-in, one common-gate device per side over a cascoded 400 uA sink
.subckt gmcm_standin vdd dp dn ldp ldn cgb skb skg
xmcgp ldp cgb dp 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmcgn ldn cgb dn 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmscp dp skb tp 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmscn dn skb tn 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmskp tp skg 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
xmskn tn skg 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
.ends

* supplies and static controls
VDD vdd 0 {vdd}
VEN en_s 0 {vdd}
REN en_s en 1k
VREADY ready_s 0 {vdd}
RREADY ready_s ready 1k
VENB enb 0 0
IBQ ibq 0 20u

* template from 50 ohm, shifted by tshift
VTPL tpl_s 0 pulse(0 {vdd} {tshift} 50p 50p {0.5/freq-50p} {1/freq})
RTPL tpl_s tpl 50
xtdrv vdd 0 tpl en ready lop lon glecor_tdrv

* transconductor stand-in, a Norton source on each side
VXB xb 0 0.85
IXP xb xps sin(0 {iamp} {freq} 0 0 {phase})
IXN xb xns sin(0 {iamp} {freq} 0 0 {phase+180})
RXP xps xb 1.2k
CXP xps xb 0.25p
RXN xns xb 1.2k
CXN xns xb 0.25p
VMXP xps xp 0
VMXN xns xn 0

xdut vdd 0 xp xn lop lon dqp dqn ibq en enb glecor_quad

* drains into the integrator input stand-in
VMDP dqp dp 0
VMDN dqn dn 0
RLP vdd ldp 1k
RLN vdd ldn 1k
xsi vdd dp dn ldp ldn cgb skb skg gmcm_standin

* stand-in bias: D near 0.4 V, sink cascode drain near 0.2 V
ICGR vdd cgb 200u
VD0 d0 0 0.4
xmcgr cgb cgb d0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
ISKR vdd skb 400u
VS0 s0 0 0.2
xmskr skb skb s0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ISKG vdd skg 400u
xmskg skg skg 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48

.tran 1p 20n
.control
save i(vmxp) i(vmxn) i(vmdp) i(vmdn)
let w = 2 * pi * freq

* A failed meas keeps the value of the last one, so every measure starts from a marker and is
* checked before it is used. Results go to variables, which outlive the plot of each run.
set failed = 0
run
let id = i(vmdp) - i(vmdn)
let ix = i(vmxp) - i(vmxn)
let ixs = ix * sin(const.w * time)
let ixc = ix * cos(const.w * time)
let i0 = 1e30
let x0_hi = 1e30
let x0_lo = 1e30
let x0_s = 1e30
let x0_c = 1e30
meas tran i0 avg id from=10n to=20n
meas tran x0_hi max ix from=10n to=20n
meas tran x0_lo min ix from=10n to=20n
meas tran x0_s avg ixs from=10n to=20n
meas tran x0_c avg ixc from=10n to=20n
if i0 > 1e29 | x0_hi > 1e29 | x0_lo > 1e29 | x0_s > 1e29 | x0_c > 1e29
  set failed = 1
end
let i0_ua = 1e6 * i0
let ix0_ua = 1e6 * (x0_hi - x0_lo) / 2
let fx0_ua = 2e6 * sqrt(x0_s^2 + x0_c^2)
set i0_ua = "$&i0_ua"
set ix0_ua = "$&ix0_ua"
set fx0_ua = "$&fx0_ua"

alterparam phase=90
reset
run
let id = i(vmdp) - i(vmdn)
let ix = i(vmxp) - i(vmxn)
let ixs = ix * sin(const.w * time)
let ixc = ix * cos(const.w * time)
let i90 = 1e30
let x90_hi = 1e30
let x90_lo = 1e30
let x90_s = 1e30
let x90_c = 1e30
meas tran i90 avg id from=10n to=20n
meas tran x90_hi max ix from=10n to=20n
meas tran x90_lo min ix from=10n to=20n
meas tran x90_s avg ixs from=10n to=20n
meas tran x90_c avg ixc from=10n to=20n
if i90 > 1e29 | x90_hi > 1e29 | x90_lo > 1e29 | x90_s > 1e29 | x90_c > 1e29
  set failed = 1
end
let i90_ua = 1e6 * i90
let ix90_ua = 1e6 * (x90_hi - x90_lo) / 2
let fx90_ua = 2e6 * sqrt(x90_s^2 + x90_c^2)

* Each phase is taken against its own input. The gain is read against the fundamental of the
* input current, because its peak also carries the spikes that every commutation sends back from
* the S nodes through the capacitors (up to 40% above the fundamental at ff_hot). The gain against
* the peak is printed for comparison.
if $failed = 0
  let gain = sqrt(($i0_ua / $fx0_ua)^2 + (i90_ua / fx90_ua)^2)
  let gain_peak = sqrt(($i0_ua / $ix0_ua)^2 + (i90_ua / ix90_ua)^2)
  echo "i0_ua = $i0_ua"
  echo "i90_ua = $&i90_ua"
  echo "ix0_fund_ua = $fx0_ua"
  echo "ix90_fund_ua = $&fx90_ua"
  echo "ix0_peak_ua = $ix0_ua"
  echo "ix90_peak_ua = $&ix90_ua"
  echo "current_gain = $&gain"
  echo "current_gain_peak = $&gain_peak"
else
  echo "quad: a measure failed, no gain printed"
end
.endc
.end
