* glecor_quad: folded PMOS switch quad behind MIM decoupling capacitors
* w, l and nf of the devices listed in glecor.size, and ad, as, pd and ps of every MOSFET, are set by python -m glecor.size
.subckt glecor_quad VDD VSS XP XN LOP LON DP DN IBQ EN ENB

* decoupling
XCCP1 XP SP sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25 $ 1 pF unit, two a side, bottom plate on S
XCCP2 XP SP sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25 $ 1 pF unit, two a side, bottom plate on S
XCCN1 XN SN sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25 $ 1 pF unit, two a side, bottom plate on S
XCCN2 XN SN sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25 $ 1 pF unit, two a side, bottom plate on S

* sources
XM0 IBQ IBQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.1 l=1 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ diode unit, 20 uA
XM1 SP IBQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=31 l=1 nf=10 ad=4.495 as=5.394 pd=33.9 ps=40.68 $ source, 10 units, 200 uA, L 1 for the ratio over supply
XM2 SN IBQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=31 l=1 nf=10 ad=4.495 as=5.394 pd=33.9 ps=40.68 $ source, 10 units, 200 uA, L 1 for the ratio over supply

* switches
XM3 DP LOP SP VDD sky130_fd_pr__pfet_01v8 w=60.24 l=0.15 nf=8 ad=8.735 as=10.92 pd=62.56 ps=78.2 $ switch, gm/ID 11.5 at 200 uA
XM4 DN LON SP VDD sky130_fd_pr__pfet_01v8 w=60.24 l=0.15 nf=8 ad=8.735 as=10.92 pd=62.56 ps=78.2 $ switch, gm/ID 11.5 at 200 uA
XM5 DN LOP SN VDD sky130_fd_pr__pfet_01v8 w=60.24 l=0.15 nf=8 ad=8.735 as=10.92 pd=62.56 ps=78.2 $ switch, gm/ID 11.5 at 200 uA
XM6 DP LON SN VDD sky130_fd_pr__pfet_01v8 w=60.24 l=0.15 nf=8 ad=8.735 as=10.92 pd=62.56 ps=78.2 $ switch, gm/ID 11.5 at 200 uA

* power-down
XMS1 IBQ EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp

.ends glecor_quad
