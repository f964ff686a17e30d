* glecor sleep bench: supply current in power-down with the clock running and the reference off
.include ../cir/glecor_channel.spice
.include macro_gates.inc

* The sequencer is its gate netlist in the kit's cells, so its leakage and the clock's load on it
* count. Its flops start unknown and PD, rising at 1 ns and staying high, clears them at once as at
* power-up. The current is averaged over the last 100 ns of a 300 ns transient, never taken from
* an operating point.
VDD vdd 0 {vdd}
VPD pd 0 pwl(0 0 1n 0 1.1n {vdd})
IREF vdd iref 0
VRSTW rstw 0 0
VTPL tpl 0 0
RINP inp 0 50
RINN inn 0 50

.tran 50p 300n
.control
save i(vdd) i(vseq) v(en) v(rsti) v(ready)
run
meas tran idd avg i(vdd) from=200n to=300n
meas tran iseq avg i(vseq) from=200n to=300n
let idd_ua = -idd * 1e6
let seq_ua = iseq * 1e6
echo "idd_ua = $&idd_ua"
echo "seq_ua = $&seq_ua"

* sequencer outputs in power-down at the end
meas tran en_v find v(en) at=300n
meas tran rsti_v find v(rsti) at=300n
meas tran ready_v find v(ready) at=300n
.endc
.end
