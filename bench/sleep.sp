* glecor sleep bench: supply current in power-down with the clock running and the reference off
.include ../cir/glecor_channel.spice
.include macro.inc

* PD rises at 1 ns (the sequencer's reset needs the edge) and stays high. The current is averaged
* over the last 100 ns of a 300 ns transient, never taken from an operating point.
VDD vdd 0 {vdd}
VPD pd 0 pwl(0 0 1n 0 1.1n {vdd})
IREF vdd iref 0
VRSTW rstw 0 0
VTPL tpl 0 0
RINP inp 0 50
RINN inn 0 50

.tran 10p 300n
.control
save i(vdd)
run
meas tran idd avg i(vdd) from=200n to=300n
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
