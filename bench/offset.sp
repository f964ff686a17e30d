* glecor offset bench: differential output after one window with no echo
.include ../cir/glecor_channel.spice
.include window.inc
.param amp=0

.tran 5p 40.1n
.control
save v(outp) v(outn)
run
let vd = v(outp) - v(outn)
meas tran vend find vd at=40n
let vout_mv = vend * 1000
echo "vout_mv = $&vout_mv"
.endc
.end
