* glecor corr bench: correlation gain at 1 GHz and 100 MHz
.include ../cir/glecor_channel.spice
.include window.inc

* tail and quad meters
* The extracted leaves carry no device names, and the channel takes no meter, so each tail sink and
* each quad source has a replica here at the bench, driven by followers of its own gate and drain,
* whose current is the leaf's. Sizes as in cir/glecor_gm.spice XM5 and XM6, cir/glecor_quad.spice
* XM1 and XM2. The replicas' supply is a follower of VDD, so no bench's supply current counts them.
ETAILG tail_g 0 xdut.ibg 0 1
ETAILP tail_p 0 xdut.xgm.tp 0 1
ETAILN tail_n 0 xdut.xgm.tn 0 1
VMTAILP tail_p tail_pm 0
VMTAILN tail_n tail_nm 0
XTAILP tail_pm tail_g 0 0 sky130_fd_pr__nfet_01v8 w=121.2 l=0.3 nf=60 ad=17.57 as=18.16 pd=138.6 ps=143.2
XTAILN tail_nm tail_g 0 0 sky130_fd_pr__nfet_01v8 w=121.2 l=0.3 nf=60 ad=17.57 as=18.16 pd=138.6 ps=143.2
EQUADS quad_s 0 vdd 0 1
EQUADG quad_g 0 xdut.ibq 0 1
EQUADP quad_p 0 xdut.xquad.sp 0 1
EQUADN quad_n 0 xdut.xquad.sn 0 1
VMQUADP quad_pm quad_p 0
VMQUADN quad_nm quad_n 0
XQUADP quad_pm quad_g quad_s quad_s sky130_fd_pr__pfet_01v8_lvt w=31 l=1 nf=10 ad=4.495 as=5.394 pd=33.9 ps=40.68
XQUADN quad_nm quad_g quad_s quad_s sky130_fd_pr__pfet_01v8_lvt w=31 l=1 nf=10 ad=4.495 as=5.394 pd=33.9 ps=40.68

* A 20 ps step limit reads the gain within 0.1% of a 5 ps one, in a third of the time.
.tran 5p 40.1n 0 20p
.control
save v(outp) v(outn) v(amp_ref) v(xdut.xp) v(xdut.xquad.sp) v(xdut.dp) v(xdut.op) v(xdut.on)
+ v(xdut.xgm.tp) v(xdut.xgm.sp) v(xdut.xinteg.sinkp) i(vmtailp) i(vmtailn) i(vmquadp) i(vmquadn)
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

* meters in reset before the first window, summed by glecor.post corr
meas tran tail_p_a avg i(vmtailp) from=15n to=19n
meas tran tail_n_a avg i(vmtailn) from=15n to=19n
meas tran quad_p_a avg i(vmquadp) from=15n to=19n
meas tran quad_n_a avg i(vmquadn) from=15n to=19n
echo "tail_p_a = $&tail_p_a"
echo "tail_n_a = $&tail_n_a"
echo "quad_p_a = $&quad_p_a"
echo "quad_n_a = $&quad_n_a"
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
