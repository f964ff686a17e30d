* a small leaf for the mismatch split's tests
.subckt split_leaf VDD VSS A B
XM1 A A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 $ diode
XM2 B A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 $ copy
XR1 VDD A VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ feed
.ends split_leaf
