* glecor bias: cascoded 20 uA mirrors with power-down clamps and the paths' joins
* w, l and nf of the devices listed in glecor.size, and ad, as, pd and ps of every MOSFET, are set by python -m glecor.size
.subckt glecor_bias VDD VSS IREF EN ENB IBG IBQ IBIN IBIP IBO ENQ ENQB IBGQ IBQQ IBINQ IBIPQ IBOQ

* enable inverter
XMEN1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives ENB of every block
XMEN2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS
XMENQ1 ENQB ENQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives ENB of the Q path
XMENQ2 ENQB ENQ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS

* reference diode
* IREF itself is the NMOS mirror gate, so the pin sits one VGS above VSS.
XMNR2 IREF VCN NR VSS sky130_fd_pr__nfet_01v8 w=5.98 l=0.5 nf=1 ad=1.734 as=1.734 pd=12.54 ps=12.54 $ cascode unit, gm/ID 15
XMNR1 NR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=11.7 l=1 nf=2 ad=1.696 as=3.393 pd=12.28 ps=24.56 $ mirror unit, gm/ID 15
XMNR3 IREF IREF NR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up path, below threshold once VCN is up

* intermediate branch to the PMOS diode
* The PMOS side is lvt so that its cascode stack and VCP still fit at 1.62 V and 0 C.
XMNI2 PG VCN SNI VSS sky130_fd_pr__nfet_01v8 w=5.98 l=0.5 nf=1 ad=1.734 as=1.734 pd=12.54 ps=12.54 $ cascode unit, gm/ID 15
XMNI1 SNI IREF VSS VSS sky130_fd_pr__nfet_01v8 w=11.7 l=1 nf=2 ad=1.696 as=3.393 pd=12.28 ps=24.56 $ mirror unit, gm/ID 15
XMNI3 PG IREF SNI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up path, below threshold once VCN is up
XMPR1 PR PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11.8 l=1 nf=2 ad=1.711 as=3.422 pd=12.38 ps=24.76 $ mirror unit, gm/ID 7
XMPR2 PG VCP PR VDD sky130_fd_pr__pfet_01v8_lvt w=23 l=1 nf=4 ad=3.335 as=5.003 pd=24.16 ps=36.24 $ cascode unit, gm/ID 10

* cascode gate references
* VCN needs PG and PG needs VCN, so XMNR3 and XMNI3 carry the current until VCN is up.
XMPN1 VCN PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11.8 l=1 nf=2 ad=1.711 as=3.422 pd=12.38 ps=24.76 $ feeds a weak diode, no cascode needed
XMDN VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak diode, NMOS mirror VDS near 0.22 V
XMNP1 VCP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=11.7 l=1 nf=2 ad=1.696 as=3.393 pd=12.28 ps=24.56 $ feeds a weak diode, no cascode needed
XMDP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak diode, PMOS mirror VSD near 0.26 V

* sourced outputs
XMPG1 SPG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11.8 l=1 nf=2 ad=1.711 as=3.422 pd=12.38 ps=24.76 $ mirror unit, gm/ID 7
XMPG2 IBG VCP SPG VDD sky130_fd_pr__pfet_01v8_lvt w=23 l=1 nf=4 ad=3.335 as=5.003 pd=24.16 ps=36.24 $ cascode unit, gm/ID 10
XMPIN1 SPIN PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11.8 l=1 nf=2 ad=1.711 as=3.422 pd=12.38 ps=24.76 $ mirror unit, gm/ID 7
XMPIN2 IBIN VCP SPIN VDD sky130_fd_pr__pfet_01v8_lvt w=23 l=1 nf=4 ad=3.335 as=5.003 pd=24.16 ps=36.24 $ cascode unit, gm/ID 10
XMPO1 SPO PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11.8 l=1 nf=2 ad=1.711 as=3.422 pd=12.38 ps=24.76 $ mirror unit, gm/ID 7
XMPO2 IBO VCP SPO VDD sky130_fd_pr__pfet_01v8_lvt w=23 l=1 nf=4 ad=3.335 as=5.003 pd=24.16 ps=36.24 $ cascode unit, gm/ID 10

* sunk outputs
XMNQ2 IBQ VCN SNQ VSS sky130_fd_pr__nfet_01v8 w=5.98 l=0.5 nf=1 ad=1.734 as=1.734 pd=12.54 ps=12.54 $ cascode unit, gm/ID 15
XMNQ1 SNQ IREF VSS VSS sky130_fd_pr__nfet_01v8 w=11.7 l=1 nf=2 ad=1.696 as=3.393 pd=12.28 ps=24.56 $ mirror unit, gm/ID 15
XMNIP2 IBIP VCN SNIP VSS sky130_fd_pr__nfet_01v8 w=5.98 l=0.5 nf=1 ad=1.734 as=1.734 pd=12.54 ps=12.54 $ cascode unit, gm/ID 15
XMNIP1 SNIP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=11.7 l=1 nf=2 ad=1.696 as=3.393 pd=12.28 ps=24.56 $ mirror unit, gm/ID 15

* Q path outputs
* Each is a copy of its I branch with a series switch that ENQ closes. With ENQ low the Q blocks'
* own clamps hold the lines, as in sleep.
XMPGQ1 SPGQ PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11.8 l=1 nf=2 ad=1.711 as=3.422 pd=12.38 ps=24.76 $ mirror unit, gm/ID 7
XMPGQ2 SWGQ VCP SPGQ VDD sky130_fd_pr__pfet_01v8_lvt w=23 l=1 nf=4 ad=3.335 as=5.003 pd=24.16 ps=36.24 $ cascode unit, gm/ID 10
XMPGQS IBGQ ENQB SWGQ VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, a few mV at 20 uA
XMPINQ1 SPINQ PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11.8 l=1 nf=2 ad=1.711 as=3.422 pd=12.38 ps=24.76 $ mirror unit, gm/ID 7
XMPINQ2 SWINQ VCP SPINQ VDD sky130_fd_pr__pfet_01v8_lvt w=23 l=1 nf=4 ad=3.335 as=5.003 pd=24.16 ps=36.24 $ cascode unit, gm/ID 10
XMPINQS IBINQ ENQB SWINQ VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, a few mV at 20 uA
XMPOQ1 SPOQ PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11.8 l=1 nf=2 ad=1.711 as=3.422 pd=12.38 ps=24.76 $ mirror unit, gm/ID 7
XMPOQ2 SWOQ VCP SPOQ VDD sky130_fd_pr__pfet_01v8_lvt w=23 l=1 nf=4 ad=3.335 as=5.003 pd=24.16 ps=36.24 $ cascode unit, gm/ID 10
XMPOQS IBOQ ENQB SWOQ VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, a few mV at 20 uA
XMNQQ2 SWQQ VCN SNQQ VSS sky130_fd_pr__nfet_01v8 w=5.98 l=0.5 nf=1 ad=1.734 as=1.734 pd=12.54 ps=12.54 $ cascode unit, gm/ID 15
XMNQQ1 SNQQ IREF VSS VSS sky130_fd_pr__nfet_01v8 w=11.7 l=1 nf=2 ad=1.696 as=3.393 pd=12.28 ps=24.56 $ mirror unit, gm/ID 15
XMNQQS IBQQ ENQ SWQQ VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, a few mV at 20 uA
XMNIPQ2 SWIPQ VCN SNIPQ VSS sky130_fd_pr__nfet_01v8 w=5.98 l=0.5 nf=1 ad=1.734 as=1.734 pd=12.54 ps=12.54 $ cascode unit, gm/ID 15
XMNIPQ1 SNIPQ IREF VSS VSS sky130_fd_pr__nfet_01v8 w=11.7 l=1 nf=2 ad=1.696 as=3.393 pd=12.28 ps=24.56 $ mirror unit, gm/ID 15
XMNIPQS IBIPQ ENQ SWIPQ VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, a few mV at 20 uA

* path joins
* ENQ puts each Q diode in parallel with its I diode behind the lines, so both paths copy one
* gate voltage. Each switch carries only the difference of the two feeds.
XMJG1 IBG ENQ IBGQ VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ join, lvt for a few hundred ohms on the lines near VSS even at ss and 1.62 V
XMJG2 IBG ENQB IBGQ VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ join, strong on the lines near VDD
XMJQ1 IBQ ENQ IBQQ VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ join, lvt for a few hundred ohms on the lines near VSS even at ss and 1.62 V
XMJQ2 IBQ ENQB IBQQ VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ join, strong on the lines near VDD
XMJIN1 IBIN ENQ IBINQ VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ join, lvt for a few hundred ohms on the lines near VSS even at ss and 1.62 V
XMJIN2 IBIN ENQB IBINQ VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ join, strong on the lines near VDD
XMJIP1 IBIP ENQ IBIPQ VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ join, lvt for a few hundred ohms on the lines near VSS even at ss and 1.62 V
XMJIP2 IBIP ENQB IBIPQ VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ join, strong on the lines near VDD
XMJO1 IBO ENQ IBOQ VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ join, lvt for a few hundred ohms on the lines near VSS even at ss and 1.62 V
XMJO2 IBO ENQB IBOQ VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ join, strong on the lines near VDD

* power-down clamps
XMCL1 IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down clamp
XMCL2 VCN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down clamp
XMCL3 PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ power-down clamp
XMCL4 VCP EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ power-down clamp

.ends glecor_bias
