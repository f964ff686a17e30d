* glecor corr bench: correlation gain at 1 GHz and 100 MHz
.include ../cir/glecor_channel.spice
.include window.inc

.tran 5p 40.1n
.control
save v(outp) v(outn) v(amp_ref)
run
let amp_v = v(amp_ref)[0]
echo "amp_v = $&amp_v"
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
