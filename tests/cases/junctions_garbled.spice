* A finger without its source junction
.subckt pair a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 ps=1.29 w=1 l=0.15
.ends
