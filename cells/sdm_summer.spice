* Charge-sharing summer

* one array, one side
.subckt sdm_summer_side u x1 x2 threshold top vcm p1 p1b p2d p2db vdd vss
* weights in 50 fF units, two units to weight 1
xu1 top botu sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ input u, weight 1
xu2 top botu sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xx1_1 top botx1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ x1, weight 4
xx1_2 top botx1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xx1_3 top botx1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xx1_4 top botx1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xx1_5 top botx1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xx1_6 top botx1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xx1_7 top botx1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xx1_8 top botx1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xx2_1 top botx2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ x2, weight 2
xx2_2 top botx2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xx2_3 top botx2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xx2_4 top botx2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xth1 top botth sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ threshold, weight 1/2
ctop top vss 20f $ wire estimate over 15 units

* track in phase 1
xtrackun botu p1 u vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ width follows the capacitance, so every weight tracks with one time constant
xtrackup botu p1b u vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrackx1n botx1 p1 x1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrackx1p botx1 p1b x1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrackx2n botx2 p1 x2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrackx2p botx2 p1b x2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrackthn botth p1 threshold vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum widths
xtrackthp botth p1b threshold vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68

* clear to vcm once the decision is taken
xclearun botu p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gates as for tracking, because an NMOS alone pulls a plate down to 0.9 V at about 1 uA/um at ss_cold
xclearup botu p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearx1n botx1 p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclearx1p botx1 p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclearx2n botx2 p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearx2p botx2 p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclearthn botth p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclearthp botth p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
xcleartopn top p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the floating top plate needs both devices at 0.9 V
xcleartopp top p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt sdm_summer inp inn x1p x1n x2p x2n vcm vrefp vrefn p1 p1b p2d p2db hip hin lop lon vdd vss
* upper comparator array, y - 1/2
xhighp inp x1p x2p vrefn hip vcm p1 p1b p2d p2db vdd vss sdm_summer_side
xhighn inn x1n x2n vrefp hin vcm p1 p1b p2d p2db vdd vss sdm_summer_side

* lower comparator array, y + 1/2
xlowp inp x1p x2p vrefp lop vcm p1 p1b p2d p2db vdd vss sdm_summer_side
xlown inn x1n x2n vrefn lon vcm p1 p1b p2d p2db vdd vss sdm_summer_side
.ends
