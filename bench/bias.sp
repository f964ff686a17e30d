* glecor bias bench: every bias line against IREF, each into the diode that it feeds in the channel
.include ../cir/glecor_bias.spice

.param iset=20u
.csparam iset={iset}

* supplies, reference and controls
* EN rises after a power-down start, so the bias starts up as it does in the macro.
VDD vdd 0 {vdd}
IREF vdd iref {iset}
VEN en_s 0 pwl(0 0 20n 0 21n {vdd})
REN en_s en 1k
VENQ enq_s 0 pwl(0 0 20n 0 21n {vdd})
RENQ enq_s enq 1k

xdut vdd 0 iref en enb ibg ibq ibin ibip ibo enq enqb ibgq ibqq ibinq ibipq iboq glecor_bias

* meters: sourced lines from the pin into the load, sunk lines from the load into the pin
VMG ibg lg 0
VMIN ibin lin 0
VMO ibo lo 0
VMGQ ibgq lgq 0
VMINQ ibinq linq 0
VMOQ iboq loq 0
VMQ lq ibq 0
VMIP lip ibip 0
VMQQ lqq ibqq 0
VMIPQ lipq ibipq 0

* the transconductor's tail reference, glecor_gm XMC0 over XMT0
.subckt tail_load ibg
xmc0 ibg ibg tr 0 sky130_fd_pr__nfet_01v8_lvt w=6.17 l=0.3 nf=1 ad=1.789 as=1.789 pd=12.92 ps=12.92
xmt0 tr ibg 0 0 sky130_fd_pr__nfet_01v8 w=2.02 l=0.3 nf=1 ad=0.5858 as=0.5858 pd=4.62 ps=4.62
.ends

* the quad's source diode, glecor_quad XM0
.subckt quad_load vdd ibq
xm0 ibq ibq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.51 l=0.5 nf=1 ad=1.018 as=1.018 pd=7.6 ps=7.6
.ends

* the integrator's diodes, glecor_integ XM1 and XM2
.subckt sink_load ibin
xm1 ibin ibin 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
.subckt source_load vdd ibip
xm2 ibip ibip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.79 l=1 nf=1 ad=3.419 as=3.419 pd=24.16 ps=24.16
.ends

* the followers' diode, glecor_obuf XM1
.subckt follower_load ibo
xm1 ibo ibo 0 0 sky130_fd_pr__nfet_01v8 w=2.82 l=1 nf=1 ad=0.8178 as=0.8178 pd=6.22 ps=6.22
.ends

xlg lg tail_load
xlq vdd lq quad_load
xlin lin sink_load
xlip vdd lip source_load
xlo lo follower_load
xlgq lgq tail_load
xlqq vdd lqq quad_load
xlinq linq sink_load
xlipq vdd lipq source_load
xloq loq follower_load

.tran 0.5n 1u
.control
save v(iref) i(vmg) i(vmq) i(vmin) i(vmip) i(vmo) i(vmgq) i(vmqq) i(vminq) i(vmipq) i(vmoq)
run

* A failed meas keeps the old value, so each one starts from a marker that is checked afterwards.
let marker = 1e30
let ig = marker
let iq = marker
let iin = marker
let iip = marker
let io = marker
let igq = marker
let iqq = marker
let iinq = marker
let iipq = marker
let ioq = marker
let vref = marker
let ig_early = marker
meas tran ig avg i(vmg) from=900n to=1u
meas tran iq avg i(vmq) from=900n to=1u
meas tran iin avg i(vmin) from=900n to=1u
meas tran iip avg i(vmip) from=900n to=1u
meas tran io avg i(vmo) from=900n to=1u
meas tran igq avg i(vmgq) from=900n to=1u
meas tran iqq avg i(vmqq) from=900n to=1u
meas tran iinq avg i(vminq) from=900n to=1u
meas tran iipq avg i(vmipq) from=900n to=1u
meas tran ioq avg i(vmoq) from=900n to=1u
meas tran vref avg v(iref) from=900n to=1u
meas tran ig_early avg i(vmg) from=700n to=800n

let lines = vector(10)
let lines[0] = ig
let lines[1] = iq
let lines[2] = iin
let lines[3] = iip
let lines[4] = io
let lines[5] = igq
let lines[6] = iqq
let lines[7] = iinq
let lines[8] = iipq
let lines[9] = ioq
if vecmax(lines) > 1e29 | vref > 1e29 | ig_early > 1e29
  echo "bias: a measure failed, no figures printed"
else
  let error = 100 * (lines / iset - 1)
  let ratio = vector(5)
  let ratio[0] = 100 * (igq / ig - 1)
  let ratio[1] = 100 * (iqq / iq - 1)
  let ratio[2] = 100 * (iinq / iin - 1)
  let ratio[3] = 100 * (iipq / iip - 1)
  let ratio[4] = 100 * (ioq / io - 1)
  let spread = vecmax(abs(error))
  let iq_spread = vecmax(abs(ratio))
  let drift = 100 * abs(ig / ig_early - 1)
  let iref_mv = 1000 * vref
  let ibg_error = error[0]
  let ibq_error = error[1]
  let ibin_error = error[2]
  let ibip_error = error[3]
  let ibo_error = error[4]
  let ibgq_error = error[5]
  let ibqq_error = error[6]
  let ibinq_error = error[7]
  let ibipq_error = error[8]
  let iboq_error = error[9]
  echo "ibg_error_pct = $&ibg_error"
  echo "ibq_error_pct = $&ibq_error"
  echo "ibin_error_pct = $&ibin_error"
  echo "ibip_error_pct = $&ibip_error"
  echo "ibo_error_pct = $&ibo_error"
  echo "ibgq_error_pct = $&ibgq_error"
  echo "ibqq_error_pct = $&ibqq_error"
  echo "ibinq_error_pct = $&ibinq_error"
  echo "ibipq_error_pct = $&ibipq_error"
  echo "iboq_error_pct = $&iboq_error"
  let ibg_iq = ratio[0]
  let ibq_iq = ratio[1]
  let ibin_iq = ratio[2]
  let ibip_iq = ratio[3]
  let ibo_iq = ratio[4]
  echo "ibg_iq_pct = $&ibg_iq"
  echo "ibq_iq_pct = $&ibq_iq"
  echo "ibin_iq_pct = $&ibin_iq"
  echo "ibip_iq_pct = $&ibip_iq"
  echo "ibo_iq_pct = $&ibo_iq"
  echo "iq_ratio_error_pct = $&iq_spread"
  echo "settling_drift_pct = $&drift"
  echo "iref_mv = $&iref_mv"
  echo "spread_pct = $&spread"
end
.endc
.end
