* the whole macro with the sequencer as the kit's cells from its gate netlist (make gates)
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/seq/glecor_seq_gates.spice
.param cnt_bias=24 cnt_cm=12

* sequencer clock at 100 MHz and static counts
VCLK clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
VCB4 cb4 0 {vdd*(floor(cnt_bias/16)-2*floor(cnt_bias/32))}
VCB3 cb3 0 {vdd*(floor(cnt_bias/8)-2*floor(cnt_bias/16))}
VCB2 cb2 0 {vdd*(floor(cnt_bias/4)-2*floor(cnt_bias/8))}
VCB1 cb1 0 {vdd*(floor(cnt_bias/2)-2*floor(cnt_bias/4))}
VCB0 cb0 0 {vdd*(cnt_bias-2*floor(cnt_bias/2))}
VCC4 cc4 0 {vdd*(floor(cnt_cm/16)-2*floor(cnt_cm/32))}
VCC3 cc3 0 {vdd*(floor(cnt_cm/8)-2*floor(cnt_cm/16))}
VCC2 cc2 0 {vdd*(floor(cnt_cm/4)-2*floor(cnt_cm/8))}
VCC1 cc1 0 {vdd*(floor(cnt_cm/2)-2*floor(cnt_cm/4))}
VCC0 cc0 0 {vdd*(cnt_cm-2*floor(cnt_cm/2))}
VQEN qen 0 {qen*vdd}

* sequencer on the macro's supply. VSEQ reads its share and carries no voltage, so i(vdd) is
* still the current of the whole macro.
VSEQ vdd vdd_seq 0
xseq vdd_seq 0 clk pd rstw qen cb4 cb3 cb2 cb1 cb0 cc4 cc3 cc2 cc1 cc0 en_seq enq_seq rsti_seq ready_seq glecor_seq_gates

* output drivers of the sequencer
xbufen en_seq 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbufenq enq_seq 0 0 vdd vdd enq sky130_fd_sc_hd__buf_2
xbufrst rsti_seq 0 0 vdd vdd rsti sky130_fd_sc_hd__buf_2
xbufready ready_seq 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2

xdut vdd 0 inp inn tpl tplq iref en enq rsti ready outp outn outqp outqn glecor_iq

* ADC sampling network
RADCP outp adcp 100
CADCP adcp 0 1p
RADCN outn adcn 100
CADCN adcn 0 1p
RADCQP outqp adcqp 100
CADCQP adcqp 0 1p
RADCQN outqn adcqn 100
CADCQN adcqn 0 1p
