* glecor native source followers to the ADC
* w, l and nf of the devices listed in glecor.size, and ad, as, pd and ps of every MOSFET, are set by python -m glecor.size
.subckt glecor_obuf VDD VSS OP ON OUTP OUTN IBO EN ENB

XM1 IBO IBO VSS VSS sky130_fd_pr__nfet_01v8 w=2.82 l=1 nf=1 ad=0.8178 as=0.8178 pd=6.22 ps=6.22 $ IBO diode, one sixth of a sink
XM2 OUTP IBO VSS VSS sky130_fd_pr__nfet_01v8 w=16.92 l=1 nf=6 ad=2.453 as=3.271 pd=18.66 ps=24.88 $ 120 uA, six IBO units, gm/ID 8 for little noise current, room at low O
XM3 OUTN IBO VSS VSS sky130_fd_pr__nfet_01v8 w=16.92 l=1 nf=6 ad=2.453 as=3.271 pd=18.66 ps=24.88 $ 120 uA, six IBO units, gm/ID 8 for little noise current, room at low O

* followers
XM4 VDD OP OUTP VSS sky130_fd_pr__nfet_03v3_nvt w=95.28 l=0.9 nf=8 ad=13.82 as=17.27 pd=97.6 ps=122 $ native, 120 uA at gm/ID 16 for gm into the ADC load
XM5 VDD ON OUTN VSS sky130_fd_pr__nfet_03v3_nvt w=95.28 l=0.9 nf=8 ad=13.82 as=17.27 pd=97.6 ps=122 $ native, 120 uA at gm/ID 16 for gm into the ADC load

* power-down clamp
XM6 IBO ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp

.ends glecor_obuf
