* glecor obuf bench: follower slope into the ADC load across the O range
.include ../cir/glecor_obuf.spice

* O at its common mode and at the ends of its range, which is 0.41 to 1.18 V at 1.62 V
.param vmid={vdd/2+0.05} vlow={0.41*vdd/1.62} vhigh={1.18*vdd/1.62}

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0

* One follower pair at one O level: O from 1 kOhm sources, IBO from its own 20 uA, and the ADC's
* sampling load on each output (about 100 ohm of high-po and 1 pF of MIM).
.subckt stage vdd en enb vo=0.9
VOP op_s 0 dc {vo} ac 0.5
VON on_s 0 dc {vo} ac 0.5 180
ROP op_s op 1k
RON on_s on 1k
IBO vdd ibo 20u
xdut vdd 0 op on outp outn ibo en enb glecor_obuf
xrp outp adcp 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xcp adcp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xrn outn adcn 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xcn adcn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends

xlow vdd en enb stage vo={vlow}
xmid vdd en enb stage vo={vmid}
xhigh vdd en enb stage vo={vhigh}

.control
save v(xlow.op) v(xlow.on) v(xlow.outp) v(xlow.outn) v(xmid.op) v(xmid.on) v(xmid.outp) v(xmid.outn)
+ v(xhigh.op) v(xhigh.on) v(xhigh.outp) v(xhigh.outn)

* output levels, for the headroom of the sinks
op
let out_low_v = (v(xlow.outp) + v(xlow.outn)) / 2
let out_mid_v = (v(xmid.outp) + v(xmid.outn)) / 2
let out_high_v = (v(xhigh.outp) + v(xhigh.outn)) / 2
set out_low_v = "$&out_low_v"
set out_mid_v = "$&out_mid_v"
set out_high_v = "$&out_high_v"

* The slope is read at 1 MHz, where the ADC load draws no current worth counting, so it is the
* settled slope that the ADC samples. A failed meas keeps its marker, which is checked below.
ac dec 1 1e5 1e7
let gain_low = mag(v(xlow.outp) - v(xlow.outn)) / mag(v(xlow.op) - v(xlow.on))
let gain_mid = mag(v(xmid.outp) - v(xmid.outn)) / mag(v(xmid.op) - v(xmid.on))
let gain_high = mag(v(xhigh.outp) - v(xhigh.outn)) / mag(v(xhigh.op) - v(xhigh.on))
let slope_low = 1e30
let slope_mid = 1e30
let slope_high = 1e30
meas ac slope_low find gain_low at=1e6
meas ac slope_mid find gain_mid at=1e6
meas ac slope_high find gain_high at=1e6

if slope_low > 1e29 | slope_mid > 1e29 | slope_high > 1e29
  echo "obuf: a measure failed, no slope printed"
else
  let slope = slope_mid
  if slope_low < slope
    let slope = slope_low
  end
  if slope_high < slope
    let slope = slope_high
  end
  echo "out_low_v = $out_low_v"
  echo "out_mid_v = $out_mid_v"
  echo "out_high_v = $out_high_v"
  echo "slope_low = $&slope_low"
  echo "slope_mid = $&slope_mid"
  echo "slope_high = $&slope_high"
  echo "slope = $&slope"
end
.endc
.end
