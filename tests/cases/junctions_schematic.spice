* Four-finger device with a load in a subcircuit
.subckt load gate vss
xn mid gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt pair a b g vss
xmain a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.87 as=0.58 pd=7.74 ps=5.16
xl b vss load
.ends
