* pair, extracted by Magic
.subckt pair VDD VSS INP INN OUT TAIL
X0 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3.8 as=1.0 ps=7.6 w=3.5 l=5
X1 TAIL INP OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0.25 ps=1.9 w=3.5 l=5
X2 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3.8 as=0.5 ps=3.8
+ w=3.5 l=5
X3 TAIL TAIL TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1.0 pd=7.6 as=9.4 ps=70.2 w=3.5 l=5
X4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.6 as=38.0 ps=270.1 w=10 l=4
X5 net_1 net_2 VSS sky130_fd_pr__res_high_po_0p35 l=41.35
X6 OUT INN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X7 OUT INN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.3
X8 VDD INN OUT VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
X9 OUT INN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X10 TAIL TAIL TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3.8 as=0 ps=0 w=3.5 l=5
Cw0 OUT VSS 1.5e-15
Cw1 INP TAIL 2e-16
.ends pair
