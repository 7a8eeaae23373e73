* pair, extracted by Magic
.subckt pair VDD VSS INP OUT
X0 OUT INP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.8 as=0.5 ps=3.8 w=1 l=0.15
X1 OUT INP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.8 as=0.5 ps=3.8 w=1 l=0.15
