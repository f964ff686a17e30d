* glecor corr bench: correlation gain at 1 GHz and 100 MHz
.include ../cir/glecor_channel.spice
.include window.inc

* A 20 ps step limit reads the gain within 0.1% of a 5 ps one, in a third of the time.
.tran 5p 40.1n 0 20p
.control
save v(outp) v(outn) v(amp_ref) v(xdut.xp) v(xdut.xquad.sp) v(xdut.dp) v(xdut.op) v(xdut.on)
+ v(xdut.xgm.tp) v(xdut.xgm.sp) v(xdut.xinteg.sinkp)
run
let amp_v = v(amp_ref)[0]
echo "amp_v = $&amp_v"

* operating points just before the first window, for the review
meas tran op_x find v(xdut.xp) at=19n
meas tran op_s find v(xdut.xquad.sp) at=19n
meas tran op_d find v(xdut.dp) at=19n
let ocm = (v(xdut.op) + v(xdut.on)) / 2
meas tran op_ocm find ocm at=19n
meas tran op_tail_vds find v(xdut.xgm.tp) at=19n
let tail_cascode = v(xdut.xgm.sp) - v(xdut.xgm.tp)
meas tran op_tail_cascode_vds find tail_cascode at=19n
meas tran op_sink_vds find v(xdut.xinteg.sinkp) at=19n
let vd = v(outp) - v(outn)
meas tran s0_hi find vd at=20n
meas tran e0_hi find vd at=40n
let v0_hi = e0_hi - s0_hi
echo "v0_hi = $&v0_hi"

alterparam phase=90
reset
run
let vd = v(outp) - v(outn)
meas tran s90_hi find vd at=20n
meas tran e90_hi find vd at=40n
let v90_hi = e90_hi - s90_hi
echo "v90_hi = $&v90_hi"

alterparam run_freq=100e6
alterparam phase=0
reset
run
let vd = v(outp) - v(outn)
meas tran s0_lo find vd at=20n
meas tran e0_lo find vd at=40n
let v0_lo = e0_lo - s0_lo
echo "v0_lo = $&v0_lo"

alterparam phase=90
reset
run
let vd = v(outp) - v(outn)
meas tran s90_lo find vd at=20n
meas tran e90_lo find vd at=40n
let v90_lo = e90_lo - s90_lo
echo "v90_lo = $&v90_lo"
.endc
.end
