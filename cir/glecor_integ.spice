* glecor folded-cascode current integrator with CMFB
* w, l and nf of the devices listed in glecor.size, and ad, as, pd and ps of every MOSFET, are set by python -m glecor.size
.subckt glecor_integ VDD VSS DP DN OP ON RSTI IBIN IBIP EN ENB

* reference diodes
XM1 IBIN IBIN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ IBIN diode, small gate so the pin wakes fast
XM2 IBIP IBIP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11.79 l=1 nf=1 ad=3.419 as=3.419 pd=24.16 ps=24.16 $ IBIP diode, lvt keeps the pin above 0.45 V at ss

* sink and source masters
XM3 nbias IBIP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.36 l=1 nf=4 ad=5.127 as=7.691 pd=36.52 ps=54.78 $ 60 uA boost, slews the sink gate line
XM4 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=29.16 l=2 nf=3 ad=5.638 as=5.638 pd=40.04 ps=40.04 $ sink master, three sink fingers
XM5 pbias IBIN VSS VSS sky130_fd_pr__nfet_01v8 w=6.6 l=1 nf=2 ad=0.957 as=1.914 pd=7.18 ps=14.36 $ 33 uA boost, slews the source gate line
XM6 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=37.72 l=2 nf=4 ad=5.469 as=8.204 pd=38.88 ps=58.32 $ source master, four source fingers

* cascode gate references
XM7 ncas IBIP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.9 l=1 nf=1 ad=1.711 as=1.711 pd=12.38 ps=12.38 $ 10 uA
XM8 ncas ncas ncasfoot VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink cascode replica, 1/40
XM9 ncasfoot ncas VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, sets sink VDS near 0.23 V
XM10 cgate IBIP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.9 l=1 nf=1 ad=1.711 as=1.711 pd=12.38 ps=12.38 $ 10 uA
XM11 cgate cgate cgatefoot VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ common-gate replica, 1/20
XM12 cgatefoot cgate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.7 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ triode, sets D near 0.37 V
XM13 pcas IBIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
XM14 pcas pcas pcasfoot VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source cascode replica, 1/20
XM15 pcasfoot pcas VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ triode, sets source VSD near 0.25 V

* sinks
XM16 sinkp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=155.5 l=2 nf=16 ad=22.55 as=25.37 pd=160.1 ps=180.2 $ 313 uA, gm/ID 11, L for matching
XM17 sinkn nbias VSS VSS sky130_fd_pr__nfet_01v8 w=155.5 l=2 nf=16 ad=22.55 as=25.37 pd=160.1 ps=180.2 $ 313 uA, gm/ID 11, L for matching
XM18 DP ncas sinkp VSS sky130_fd_pr__nfet_01v8 w=59.52 l=0.3 nf=6 ad=8.63 as=11.51 pd=61.26 ps=81.68 $ short, keeps sink drain cap off D
XM19 DN ncas sinkn VSS sky130_fd_pr__nfet_01v8 w=59.52 l=0.3 nf=6 ad=8.63 as=11.51 pd=61.26 ps=81.68 $ short, keeps sink drain cap off D

* common-gate cascodes
XM20 OP cgate DP VSS sky130_fd_pr__nfet_01v8 w=19.18 l=0.25 nf=2 ad=2.781 as=5.562 pd=19.76 ps=39.52 $ gm/ID 13, short for low Cgs at D
XM21 ON cgate DN VSS sky130_fd_pr__nfet_01v8 w=19.18 l=0.25 nf=2 ad=2.781 as=5.562 pd=19.76 ps=39.52 $ gm/ID 13, short for low Cgs at D

* cascoded sources
XM22 sourcep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=226.3 l=2 nf=24 ad=32.81 as=35.55 pd=233.3 ps=252.7 $ 190 uA, gm/ID 8.5, regular and long for matching
XM23 sourcen pbias VDD VDD sky130_fd_pr__pfet_01v8 w=226.3 l=2 nf=24 ad=32.81 as=35.55 pd=233.3 ps=252.7 $ 190 uA, gm/ID 8.5, regular and long for matching
XM24 OP pcas sourcep VDD sky130_fd_pr__pfet_01v8_lvt w=216.6 l=0.5 nf=20 ad=31.41 as=34.55 pd=222.4 ps=244.6 $ gm/ID 11.5
XM25 ON pcas sourcen VDD sky130_fd_pr__pfet_01v8_lvt w=216.6 l=0.5 nf=20 ad=31.41 as=34.55 pd=222.4 ps=244.6 $ gm/ID 11.5

* integrating capacitors
XCP1 OP VSS sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2 $ 0.525 pF unit, four a side
XCP2 OP VSS sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2 $ 0.525 pF unit, four a side
XCP3 OP VSS sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2 $ 0.525 pF unit, four a side
XCP4 OP VSS sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2 $ 0.525 pF unit, four a side
XCN1 ON VSS sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2 $ 0.525 pF unit, four a side
XCN2 ON VSS sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2 $ 0.525 pF unit, four a side
XCN3 ON VSS sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2 $ 0.525 pF unit, four a side
XCN4 ON VSS sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2 $ 0.525 pF unit, four a side

* reset switch
XM26 rstb RSTI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverter
XM27 rstb RSTI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local inverter
XM28 OP RSTI ON VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ Ron near 200 ohm at mid-rail, ss 1.62 V
XM29 OP rstb ON VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ Ron near 200 ohm at mid-rail, ss 1.62 V

* common-mode sense and reference
* The gate resistors give the loop-gain bench a series branch to inject across.
* They add no pole below several GHz.
XR5 OP gatep VSS sky130_fd_pr__res_high_po w=0.35 l=1.5 $ about 2.3 kOhm
XR6 ON gaten VSS sky130_fd_pr__res_high_po w=0.35 l=1.5 $ about 2.3 kOhm
XM30 VDD gatep sensep VSS sky130_fd_pr__nfet_03v3_nvt w=1.91 l=0.9 nf=1 ad=0.5539 as=0.5539 pd=4.4 ps=4.4 $ native, shifts O down about 0.25 V
XM31 VDD gaten sensen VSS sky130_fd_pr__nfet_03v3_nvt w=1.91 l=0.9 nf=1 ad=0.5539 as=0.5539 pd=4.4 ps=4.4 $ native, shifts O down about 0.25 V
XM32 VDD vref vrefshift VSS sky130_fd_pr__nfet_03v3_nvt w=1.91 l=0.9 nf=1 ad=0.5539 as=0.5539 pd=4.4 ps=4.4 $ unloaded copy shifts the target alike
XM33 sensep IBIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
XM34 sensen IBIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
XM35 vrefshift IBIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
XR1 sensep sensecm VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ 57 kOhm, few uA at full swing
XR2 sensen sensecm VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ 57 kOhm, few uA at full swing

* O common-mode target, about VDD/2 + 50 mV
XR3 VDD vref VSS sky130_fd_pr__res_high_po w=0.35 l=150 $ 5.6 uA divider
XR4 vref divfoot VSS sky130_fd_pr__res_high_po w=0.35 l=170 $ 5.6 uA divider
XM36 divfoot EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ divider off in sleep

* CMFB pair, steering part of the sink current
XM37 tail IBIP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.37 l=1 nf=3 ad=6.838 as=6.838 pd=48.32 ps=48.32 $ 60 uA tail, the CMFB's range
XM38 foldp sensecm tail VDD sky130_fd_pr__pfet_01v8_lvt w=10.96 l=0.5 nf=1 ad=3.178 as=3.178 pd=22.5 ps=22.5 $ lvt, headroom at ss 1.62 V, gm/ID 8
XM39 cmfb vrefshift tail VDD sky130_fd_pr__pfet_01v8_lvt w=10.96 l=0.5 nf=1 ad=3.178 as=3.178 pd=22.5 ps=22.5 $ lvt, headroom at ss 1.62 V, gm/ID 8
XM40 foldp foldp VSS VSS sky130_fd_pr__nfet_01v8 w=7.93 l=2 nf=1 ad=2.3 as=2.3 pd=16.44 ps=16.44 $ dummy load, balances the pair
XM41 cmfb cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=7.93 l=2 nf=1 ad=2.3 as=2.3 pd=16.44 ps=16.44 $ master of the CMFB share
XM42 sinkp cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=23.79 l=2 nf=3 ad=4.599 as=4.599 pd=32.88 ps=32.88 $ CMFB share of the sink, x3, a third of it
XM43 sinkn cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=23.79 l=2 nf=3 ad=4.599 as=4.599 pd=32.88 ps=32.88 $ CMFB share of the sink, x3, a third of it

* power-down clamps
XM44 IBIN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XM45 nbias ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XM46 ncas ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XM47 cgate ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XM48 cmfb ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XM49 foldp ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XM50 IBIP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XM51 pbias EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XM52 pcas EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp

.ends glecor_integ
