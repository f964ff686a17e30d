* glecor native source followers to the ADC
* w, l and nf of the devices listed in glecor.size, and ad, as, pd and ps of every MOSFET, are set by python -m glecor.size
.subckt glecor_obuf VDD VSS OP ON OUTP OUTN IBO EN ENB

XM1 IBO IBO VSS VSS sky130_fd_pr__nfet_01v8 w=6.16 l=1 nf=1 ad=1.786 as=1.786 pd=12.9 ps=12.9 $ IBO diode, one fifth of a sink
XM2 OUTP IBO VSS VSS sky130_fd_pr__nfet_01v8 w=30.8 l=1 nf=5 ad=5.359 as=5.359 pd=38.7 ps=38.7 $ 100 uA, five IBO units, room at low O
XM3 OUTN IBO VSS VSS sky130_fd_pr__nfet_01v8 w=30.8 l=1 nf=5 ad=5.359 as=5.359 pd=38.7 ps=38.7 $ 100 uA, five IBO units, room at low O

* followers
XM4 VDD OP OUTP VSS sky130_fd_pr__nfet_03v3_nvt w=40.56 l=0.9 nf=4 ad=5.881 as=8.822 pd=41.72 ps=62.58 $ native, wide for gm into the ADC load
XM5 VDD ON OUTN VSS sky130_fd_pr__nfet_03v3_nvt w=40.56 l=0.9 nf=4 ad=5.881 as=8.822 pd=41.72 ps=62.58 $ native, wide for gm into the ADC load

* power-down clamp
XM6 IBO ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp

* estimated wire loads
C1 OUTP VSS 15f
C2 OUTN VSS 15f
C3 IBO VSS 10f
.ends glecor_obuf
