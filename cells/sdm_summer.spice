* Charge-sharing summer

* one array, one side
.subckt sdm_summer_side u x1 x2 threshold top vcm p1 p1b p2d p2db vdd vss
xweightu top botu sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF unit, weight 1
xweightx1 top botx1 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ weight 4
xweightx2 top botx2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ weight 2
xweightth top botth sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 $ weight 1/2, sets the threshold
ctop top vss 10f $ wire estimate

* track in phase 1
xtrackun botu p1 u vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracking within 46 ns needs no more
xtrackup botu p1b u vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrackx1n botx1 p1 x1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrackx1p botx1 p1b x1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrackx2n botx2 p1 x2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrackx2p botx2 p1b x2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrackthn botth p1 threshold vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrackthp botth p1b threshold vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clear to vcm once the decision is taken
xclearu botu p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 kOhm at ss_cold, a few ns on 200 fF
xclearx1 botx1 p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclearx2 botx2 p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclearth botth p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcleartopn top p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the floating top plate needs both devices at 0.9 V
xcleartopp top p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt sdm_summer inp inn x1p x1n x2p x2n vcm vrefp vrefn p1 p1b p2d p2db hip hin lop lon vdd vss
* upper comparator array, y - 1/2
xhighp inp x1p x2p vrefn hip vcm p1 p1b p2d p2db vdd vss sdm_summer_side
xhighn inn x1n x2n vrefp hin vcm p1 p1b p2d p2db vdd vss sdm_summer_side

* lower comparator array, y + 1/2
xlowp inp x1p x2p vrefp lop vcm p1 p1b p2d p2db vdd vss sdm_summer_side
xlown inn x1n x2n vrefn lon vcm p1 p1b p2d p2db vdd vss sdm_summer_side
.ends
