* Netlist with a known device count
.subckt leaf a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ comment words sky130_fd_pr__nfet_01v8
.ends
.subckt top a y vdd vss
x1 a b vdd vss leaf
x2 b c vdd vss leaf
x3 c y vss vss vdd vdd sky130_fd_sc_hd__inv_1
xc y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
.subckt broken a vss
x1 a vss missing_cell
.ends
