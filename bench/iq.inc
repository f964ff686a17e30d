* both paths on one window, as the corr bench drives the channel: echo, two templates, reset and ADC load
.param amp=10m freq=1e9 phase=0 echo=1 late=0 run_freq={freq} window_start=20n window_end=40n

* echo amplitude, read back for the figures
VAMP amp_ref 0 {amp}
RAMP amp_ref 0 1meg

* supplies and reference
VDD vdd 0 {vdd}
IREF vdd iref 20u

* control pins from kit buffers, as the sequencer drives them in the macro
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
VEN en_s 0 {vdd}
VREADY ready_s 0 {vdd}
VRSTI rsti_s 0 pwl(0 {vdd} {window_start} {vdd} {window_start+100p} 0)
xbufen en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbufenq en_s 0 0 vdd vdd enq sky130_fd_sc_hd__buf_2
xbufready ready_s 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2
xbufrst rsti_s 0 0 vdd vdd rsti sky130_fd_sc_hd__buf_2

* both templates and the echo, each from 50 ohm
VTPL tpl_s 0 pulse(0 {vdd} 0 50p 50p {0.5/run_freq-50p} {1/run_freq})
RTPL tpl_s tpl 50
VTPLQ tplq_s 0 pulse(0 {vdd} {late*0.25/run_freq} 50p 50p {0.5/run_freq-50p} {1/run_freq})
RTPLQ tplq_s tplq 50
VINP inp_s 0 sin(0 {echo*amp/2} {run_freq} 0 0 {phase})
VINN inn_s 0 sin(0 {echo*amp/2} {run_freq} 0 0 {phase+180})
RINP inp_s inp 50
RINN inn_s inn 50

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
