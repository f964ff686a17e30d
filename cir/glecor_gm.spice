* glecor_gm: degenerated NMOS transconductor with a split self-biased PMOS load
* w, l and nf of the devices listed in glecor.size, and ad, as, pd and ps of every MOSFET, are set by python -m glecor.size
.subckt glecor_gm VDD VSS INP INN XP XN IBG EN ENB

* tail reference, Sooch cascode on IBG
XMT0 TR IBG VSS VSS sky130_fd_pr__nfet_01v8 w=2.02 l=0.3 nf=1 ad=0.5858 as=0.5858 pd=4.62 ps=4.62 $ tail unit, 20 uA
XMC0 IBG IBG TR VSS sky130_fd_pr__nfet_01v8_lvt w=6.17 l=0.3 nf=1 ad=1.789 as=1.789 pd=12.92 ps=12.92 $ cascode unit, lvt and wide so the tail unit keeps 0.16 V

* PMOS reference
XMT1 TB IBG VSS VSS sky130_fd_pr__nfet_01v8 w=2.02 l=0.3 nf=1 ad=0.5858 as=0.5858 pd=4.62 ps=4.62 $ tail unit, 20 uA
XMC1 VBP IBG TB VSS sky130_fd_pr__nfet_01v8_lvt w=6.17 l=0.3 nf=1 ad=1.789 as=1.789 pd=12.92 ps=12.92 $ cascode unit
XMP0 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.51 l=0.5 nf=1 ad=1.018 as=1.018 pd=7.6 ps=7.6 $ load unit, 20 uA

* input gate reference
XMP1 REF VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.51 l=0.5 nf=1 ad=1.018 as=1.018 pd=7.6 ps=7.6 $ load unit
XMP2 REF VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.51 l=0.5 nf=1 ad=1.018 as=1.018 pd=7.6 ps=7.6 $ load unit
XMP3 REF VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.51 l=0.5 nf=1 ad=1.018 as=1.018 pd=7.6 ps=7.6 $ load unit
XMP4 REF VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.51 l=0.5 nf=1 ad=1.018 as=1.018 pd=7.6 ps=7.6 $ load unit
XMP5 REF VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.51 l=0.5 nf=1 ad=1.018 as=1.018 pd=7.6 ps=7.6 $ load unit
XMR REF REF RT VSS sky130_fd_pr__nfet_01v8 w=12.22 l=0.2 nf=2 ad=1.772 as=3.544 pd=12.8 ps=25.6 $ pair replica at the pair density
XRT RT VSS VSS sky130_fd_pr__res_high_po w=1.41 l=16 $ tail node near 0.38 V
XRBP REF GP VSS sky130_fd_pr__res_high_po w=0.69 l=10.0 $ gate bias, 14 MHz corner with Cin
XRBN REF GN VSS sky130_fd_pr__res_high_po w=0.69 l=10.0 $ gate bias, 14 MHz corner with Cin

* input coupling
XCIP1 GP INP sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25 $ 1 pF unit, two a side, bottom plate on the input
XCIP2 GP INP sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25 $ 1 pF unit, two a side, bottom plate on the input
XCIN1 GN INN sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25 $ 1 pF unit, two a side, bottom plate on the input
XCIN2 GN INN sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25 $ 1 pF unit, two a side, bottom plate on the input

* pair and degeneration
XM1 XP GP SP VSS sky130_fd_pr__nfet_01v8 w=146.6 l=0.2 nf=24 ad=21.26 as=23.03 pd=153.6 ps=166.4 $ pair, gm/ID 15 at 1.2 mA, L 0.2 for ro at X
XM2 XN GN SN VSS sky130_fd_pr__nfet_01v8 w=146.6 l=0.2 nf=24 ad=21.26 as=23.03 pd=153.6 ps=166.4 $ pair, gm/ID 15 at 1.2 mA, L 0.2 for ro at X
XCNP GP XN sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ cross-coupled, cancels the pair Cgd
XCNN GN XP sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ cross-coupled, cancels the pair Cgd
XRD1 SP SN VSS sky130_fd_pr__res_high_po w=5.73 l=0.51 $ degeneration, four make 25 ohm
XRD2 SP SN VSS sky130_fd_pr__res_high_po w=5.73 l=0.51 $ degeneration, four make 25 ohm
XRD3 SP SN VSS sky130_fd_pr__res_high_po w=5.73 l=0.51 $ degeneration, four make 25 ohm
XRD4 SP SN VSS sky130_fd_pr__res_high_po w=5.73 l=0.51 $ degeneration, four make 25 ohm

* tail sinks
XM3 SP IBG TP VSS sky130_fd_pr__nfet_01v8_lvt w=370.2 l=0.3 nf=60 ad=53.68 as=55.47 pd=387.6 ps=400.5 $ tail cascode, 60 units
XM4 SN IBG TN VSS sky130_fd_pr__nfet_01v8_lvt w=370.2 l=0.3 nf=60 ad=53.68 as=55.47 pd=387.6 ps=400.5 $ tail cascode, 60 units
XM5 TP IBG VSS VSS sky130_fd_pr__nfet_01v8 w=121.2 l=0.3 nf=60 ad=17.57 as=18.16 pd=138.6 ps=143.2 $ tail, 60 units
XM6 TN IBG VSS VSS sky130_fd_pr__nfet_01v8 w=121.2 l=0.3 nf=60 ad=17.57 as=18.16 pd=138.6 ps=143.2 $ tail, 60 units

* load
* Only a sixth of the load sits in the common-mode loop, so the loop crosses over near
* 50 MHz with Cc and the quad on X and the gate node G stays fast. No precharge is needed.
XM7 XP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=175.5 l=0.5 nf=50 ad=25.45 as=26.47 pd=190 ps=197.6 $ fixed load, 50 units at gm/ID 6
XM8 XN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=175.5 l=0.5 nf=50 ad=25.45 as=26.47 pd=190 ps=197.6 $ fixed load, 50 units at gm/ID 6
XM9 XP G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.1 l=0.5 nf=10 ad=5.09 as=6.107 pd=38 ps=45.6 $ common-mode load, 10 units
XM10 XN G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.1 l=0.5 nf=10 ad=5.09 as=6.107 pd=38 ps=45.6 $ common-mode load, 10 units
XRSP XP G VSS sky130_fd_pr__res_high_po w=0.35 l=17.0 $ common-mode sense, gate pole near 150 MHz
XRSN XN G VSS sky130_fd_pr__res_high_po w=0.35 l=17.0 $ common-mode sense, gate pole near 150 MHz

* power-down clamps
XMS1 IBG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp
XMS2 REF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp
XMS3 VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp
XMS4 G EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp

.ends glecor_gm
