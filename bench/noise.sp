* glecor noise bench: input-referred noise at 500 MHz with the switches held static
.include ../cir/glecor_channel.spice

* READY low holds the template drivers in one static phase
VDD vdd 0 {vdd}
IREF vdd iref 20u
VEN en 0 {vdd}
VREADY ready 0 0
VRSTI rsti 0 0
VTPL tpl 0 0

* the input source drives INP through 50 ohm; INN sees 50 ohm to ground
VNS inp_s 0 dc 0 ac 1
RINP inp_s inp 50
RINN inn 0 50

xdut vdd 0 inp inn tpl iref en rsti ready outp outn glecor_channel

RADCP outp adcp 100
CADCP adcp 0 1p
RADCN outn adcn 100
CADCN adcn 0 1p

.control
noise v(outp,outn) vns lin 3 490e6 510e6
setplot noise1
let vn_nv = inoise_spectrum[1] * 1e9
echo "vn_nv = $&vn_nv"
.endc
.end
