* The four fingers as one device with m=4 and their mean junctions, inner net renamed
.subckt pair a b g vss
X0 b g a vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.2175 ps=1.935 w=1 l=0.15 m=4
X4 mid b vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
C0 mid a 1.5f
.ends
