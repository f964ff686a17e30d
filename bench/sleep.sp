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

* Q path asleep, as in I mode
.param qen=0
VTPLQ tplq 0 0
RINP inp 0 50
RINN inn 0 50

.tran 100p 300n
.control
save i(vdd) i(vseq) v(en) v(enq) v(rsti) v(ready) v(vdd)
+ v(iref) v(xdut.xbias.vcn) v(xdut.ibg) v(xdut.xgm.ref) v(xdut.ibin) v(xdut.ibo) v(xdut.xinteg.nbias) v(xdut.xinteg.ncas) v(xdut.xinteg.cgate) v(xdut.xinteg.cmfb) v(xdut.xinteg.foldp) v(xdut.ibgq) v(xdut.xgmq.ref) v(xdut.ibinq) v(xdut.iboq) v(xdut.xintegq.nbias) v(xdut.xintegq.ncas) v(xdut.xintegq.cgate) v(xdut.xintegq.cmfb) v(xdut.xintegq.foldp) v(xdut.xbias.pg) v(xdut.xbias.vcp) v(xdut.xgm.vbp) v(xdut.xgm.g) v(xdut.ibq) v(xdut.ibip) v(xdut.xinteg.pbias) v(xdut.xinteg.pcas) v(xdut.xgmq.vbp) v(xdut.xgmq.g) v(xdut.ibqq) v(xdut.ibipq) v(xdut.xintegq.pbias) v(xdut.xintegq.pcas)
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
meas tran enq_v find v(enq) at=300n

* every bias line that a power-down clamp holds, both paths; glecor.post sleep takes the worst
meas tran supply_v avg v(vdd) from=200n to=300n
echo "supply_v = $&supply_v"
* held at VSS
meas tran low_iref avg v(iref) from=200n to=300n
meas tran low_vcn avg v(xdut.xbias.vcn) from=200n to=300n
meas tran low_ibg avg v(xdut.ibg) from=200n to=300n
meas tran low_ref avg v(xdut.xgm.ref) from=200n to=300n
meas tran low_ibin avg v(xdut.ibin) from=200n to=300n
meas tran low_ibo avg v(xdut.ibo) from=200n to=300n
meas tran low_nbias avg v(xdut.xinteg.nbias) from=200n to=300n
meas tran low_ncas avg v(xdut.xinteg.ncas) from=200n to=300n
meas tran low_cgate avg v(xdut.xinteg.cgate) from=200n to=300n
meas tran low_cmfb avg v(xdut.xinteg.cmfb) from=200n to=300n
meas tran low_foldp avg v(xdut.xinteg.foldp) from=200n to=300n
meas tran low_ibgq avg v(xdut.ibgq) from=200n to=300n
meas tran low_refq avg v(xdut.xgmq.ref) from=200n to=300n
meas tran low_ibinq avg v(xdut.ibinq) from=200n to=300n
meas tran low_iboq avg v(xdut.iboq) from=200n to=300n
meas tran low_nbiasq avg v(xdut.xintegq.nbias) from=200n to=300n
meas tran low_ncasq avg v(xdut.xintegq.ncas) from=200n to=300n
meas tran low_cgateq avg v(xdut.xintegq.cgate) from=200n to=300n
meas tran low_cmfbq avg v(xdut.xintegq.cmfb) from=200n to=300n
meas tran low_foldpq avg v(xdut.xintegq.foldp) from=200n to=300n
echo "low_iref = $&low_iref"
echo "low_vcn = $&low_vcn"
echo "low_ibg = $&low_ibg"
echo "low_ref = $&low_ref"
echo "low_ibin = $&low_ibin"
echo "low_ibo = $&low_ibo"
echo "low_nbias = $&low_nbias"
echo "low_ncas = $&low_ncas"
echo "low_cgate = $&low_cgate"
echo "low_cmfb = $&low_cmfb"
echo "low_foldp = $&low_foldp"
echo "low_ibgq = $&low_ibgq"
echo "low_refq = $&low_refq"
echo "low_ibinq = $&low_ibinq"
echo "low_iboq = $&low_iboq"
echo "low_nbiasq = $&low_nbiasq"
echo "low_ncasq = $&low_ncasq"
echo "low_cgateq = $&low_cgateq"
echo "low_cmfbq = $&low_cmfbq"
echo "low_foldpq = $&low_foldpq"
* held at VDD
meas tran high_pg avg v(xdut.xbias.pg) from=200n to=300n
meas tran high_vcp avg v(xdut.xbias.vcp) from=200n to=300n
meas tran high_vbp avg v(xdut.xgm.vbp) from=200n to=300n
meas tran high_g avg v(xdut.xgm.g) from=200n to=300n
meas tran high_ibq avg v(xdut.ibq) from=200n to=300n
meas tran high_ibip avg v(xdut.ibip) from=200n to=300n
meas tran high_pbias avg v(xdut.xinteg.pbias) from=200n to=300n
meas tran high_pcas avg v(xdut.xinteg.pcas) from=200n to=300n
meas tran high_vbpq avg v(xdut.xgmq.vbp) from=200n to=300n
meas tran high_gq avg v(xdut.xgmq.g) from=200n to=300n
meas tran high_ibqq avg v(xdut.ibqq) from=200n to=300n
meas tran high_ibipq avg v(xdut.ibipq) from=200n to=300n
meas tran high_pbiasq avg v(xdut.xintegq.pbias) from=200n to=300n
meas tran high_pcasq avg v(xdut.xintegq.pcas) from=200n to=300n
echo "high_pg = $&high_pg"
echo "high_vcp = $&high_vcp"
echo "high_vbp = $&high_vbp"
echo "high_g = $&high_g"
echo "high_ibq = $&high_ibq"
echo "high_ibip = $&high_ibip"
echo "high_pbias = $&high_pbias"
echo "high_pcas = $&high_pcas"
echo "high_vbpq = $&high_vbpq"
echo "high_gq = $&high_gq"
echo "high_ibqq = $&high_ibqq"
echo "high_ibipq = $&high_ibipq"
echo "high_pbiasq = $&high_pbiasq"
echo "high_pcasq = $&high_pcasq"
.endc
.end
