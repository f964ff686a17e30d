* glecor template drivers: gated, tapered chains to LOP and LON
* w, l and nf of the devices listed in glecor.size, and ad, as, pd and ps of every MOSFET, are set by python -m glecor.size
.subckt glecor_tdrv VDD VSS TPL EN READY LOP LON

* run enable
XMRGN1 RUNB EN RGX VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
XMRGN2 RGX READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input
XMRGP1 RUNB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
XMRGP2 RUNB READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input
XMRIN RUN RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
XMRIP RUN RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum

* input split
* The pass gate stands in for the split inverter so that both paths see the same delay.
XMI0N TPLB TPL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ split inverter
XMI0P TPLB TPL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ split inverter
XMTGN TPLD VDD TPL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, matches the split inverter
XMTGP TPLD VSS TPL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, matches the split inverter

* LOP path
* The predrivers are skewed so the falling line leads the rising one by about 35 ps,
* so both lines are briefly low at each edge and cross near a quarter of VDD.
XMP1N1 PA TPLB P1X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first gate
XMP1N2 P1X READY VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static input
XMP1P1 PA TPLB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first gate
XMP1P2 PA READY VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static input
XMP2N1 PB PA P2X VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ second gate
XMP2N2 P2X EN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ static input
XMP2P1 PB PA VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ second gate
XMP2P2 PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ static input
XMP3N PC PB VSS VSS sky130_fd_pr__nfet_01v8 w=2.39 l=0.15 nf=1 ad=0.6931 as=0.6931 pd=5.36 ps=5.36 $ predriver, weak NMOS delays the output rise
XMP3P PC PB VDD VDD sky130_fd_pr__pfet_01v8 w=7.04 l=0.15 nf=2 ad=1.021 as=2.042 pd=7.62 ps=15.24 $ predriver, strong PMOS advances the output fall
XMP4N LOP PC VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ output, 0.3 pF load
XMP4P LOP PC VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ output, 0.3 pF load

* LON path
XMN1N1 NA TPLD N1X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first gate
XMN1N2 N1X READY VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static input
XMN1P1 NA TPLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first gate
XMN1P2 NA READY VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static input
XMN2N1 NB NA N2X VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ second gate
XMN2N2 N2X RUN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ static input
XMN2P1 NB NA VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ second gate
XMN2P2 NB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ static input
XMN3N NC NB VSS VSS sky130_fd_pr__nfet_01v8 w=2.39 l=0.15 nf=1 ad=0.6931 as=0.6931 pd=5.36 ps=5.36 $ predriver, weak NMOS delays the output rise
XMN3P NC NB VDD VDD sky130_fd_pr__pfet_01v8 w=7.04 l=0.15 nf=2 ad=1.021 as=2.042 pd=7.62 ps=15.24 $ predriver, strong PMOS advances the output fall
XMN4N LON NC VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ output, 0.3 pF load
XMN4P LON NC VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ output, 0.3 pF load
.ends glecor_tdrv
