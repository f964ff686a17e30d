* glecor offset bench: differential output after one window with no echo
.include ../cir/glecor_channel.spice
.include window.inc
.param amp=0

* A 20 ps step limit reads each sample within 0.1 mV of a 5 ps one, in half the time.
.tran 5p 40.1n 0 20p
.control
save v(outp) v(outn)
run
let vd = v(outp) - v(outn)
meas tran vend find vd at=40n
let vout_mv = vend * 1000
echo "vout_mv = $&vout_mv"
.endc
.end
