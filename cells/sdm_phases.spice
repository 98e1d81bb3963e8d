* sdm_phases clock phase generator

.subckt sdm_phases clk pd osr32 qhi qlo donehi donelo p1 p1b p1d p1db p2 p2b p2d p2db lat dhi dhib dlo dlob dmid dmidb p1g p1gb p2g p2gb sleep awake boost reset resetb vdd vss

* Each switch line is driven by one inverter of regular-Vt devices rather than by kit cells,
* whose 1 um high-Vt fingers need 15 devices per 0.3 pF line and slow the modulator run.

* follow pd for the bias and the OTA tails
* The bias starts at once when pd falls; the reset counter below gives the loop its release on a
* rising clk edge. A flop here would only add a stored state that the whole sequence hangs on.
xpdinv pd vss vss vdd vdd pd_n sky130_fd_sc_hd__inv_1 $ one driver input and one inverter
xpdbuf pd_n vss vss vdd vdd pd_late sky130_fd_sc_hd__inv_1 $ one driver input
xpwrdnp sleep pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.3 pF line under 0.6 ns at ss_cold
xpwrdnn sleep pd_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpwrupp awake pd_late vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.3 pF line under 0.6 ns at ss_cold
xpwrupn awake pd_late vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* raise p1 with clk once p2d has fallen, and hold it high in power-down and reset
xp1gate clk reset p2d_fb vss vss vdd vdd p1_n sky130_fd_sc_hd__o21bai_1 $ full-width output for a sharp driver input
xp1inv p1_n vss vss vdd vdd p1_pre sky130_fd_sc_hd__inv_1 $ one driver input and the lat inverter
xp1drvp p1 p1_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.3 pF line under 0.6 ns at ss_cold
xp1drvn p1 p1_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1bdrvp p1b p1_pre vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.6 pF line
xp1bdrvn p1b p1_pre vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlatdrv p1_pre vss vss vdd vdd lat sky130_fd_sc_hd__inv_2 $ 50 fF latch clock

* delay p1 by about 1 ns
xp1dly1 p1 vss vss vdd vdd p1_late1 sky130_fd_sc_hd__dlygate4sd3_1 $ longest delay cell
xp1dly2 p1_late1 vss vss vdd vdd p1_late sky130_fd_sc_hd__dlygate4sd3_1 $ longest delay cell
xp1dinv p1_late vss vss vdd vdd p1_late_n sky130_fd_sc_hd__inv_1 $ one driver input
xp1ddrvp p1d p1_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.3 pF line under 0.6 ns at ss_cold
xp1ddrvn p1d p1_late_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1dbdrvp p1db p1_late vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.35 pF line
xp1dbdrvn p1db p1_late vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate the resonator sampling phase
xp1gnand p1d osr32 vss vss vdd vdd p1gb sky130_fd_sc_hd__nand2_1 $ 30 fF line
xp1ginv p1gb vss vss vdd vdd p1g sky130_fd_sc_hd__inv_2 $ 30 fF line

* hold p2 off until p1d has been low for the gap
xp1dfb1 p1d vss vss vdd vdd p1d_late1 sky130_fd_sc_hd__dlygate4sd3_1 $ longest delay cell
xp1dfb2 p1d_late1 vss vss vdd vdd p1d_late2 sky130_fd_sc_hd__dlygate4sd3_1 $ longest delay cell
xp1dfb3 p1d_late2 vss vss vdd vdd p1d_fb sky130_fd_sc_hd__dlygate4sd3_1 $ longest delay cell

* raise p2 with clk low, and hold it low in power-down and reset
xp2gate clk reset p1d_fb vss vss vdd vdd p2_pre sky130_fd_sc_hd__nor3_1 $ drives one small inverter
xp2inv p2_pre vss vss vdd vdd p2_n sky130_fd_sc_hd__inv_1 $ one driver input and one inverter
xp2drvp p2 p2_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.3 pF line under 0.6 ns at ss_cold
xp2drvn p2 p2_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2binv p2_n vss vss vdd vdd p2_pre2 sky130_fd_sc_hd__inv_1 $ one driver input
xp2bdrvp p2b p2_pre2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1.2 pF of transmission-gate PMOS
xp2bdrvn p2b p2_pre2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* delay p2 by about 1 ns on both edges
xp2dly1 p2b vss vss vdd vdd p2_late1 sky130_fd_sc_hd__dlygate4sd3_1 $ longest delay cell
xp2dly2 p2_late1 vss vss vdd vdd p2_late_n sky130_fd_sc_hd__dlygate4sd3_1 $ longest delay cell

* time out an undecided comparator
* With their inputs tied, a2111oi_0 and nand4_1 switch through a four-high stack one way
* and a single device the other, so the chain delays the rise of p2 and resets at once.
xwait1 p2_late_n p2_late_n p2_late_n p2_late_n p2_late_n vss vss vdd vdd wait1 sky130_fd_sc_hd__a2111oi_0 $ weakest pull-up stack
xwait2 wait1 wait1 wait1 wait1 vss vss vdd vdd wait2 sky130_fd_sc_hd__nand4_1 $ four-high pull-down stack
xwait3 wait2 wait2 wait2 wait2 wait2 vss vss vdd vdd timeout sky130_fd_sc_hd__a2111oi_0 $ weakest pull-up stack

* raise p2d once both comparators are done or the wait has run out
xdecided donehi donelo timeout vss vss vdd vdd waiting sky130_fd_sc_hd__a21oi_1 $ drives one gate
xp2dgate waiting p2_late_n vss vss vdd vdd p2d_pre sky130_fd_sc_hd__nor2_1 $ drives one inverter and two gates
xp2dinv p2d_pre vss vss vdd vdd p2d_n sky130_fd_sc_hd__inv_2 $ one driver input and two gates
xp2ddrvp p2d p2d_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.3 pF line under 0.6 ns at ss_cold
xp2ddrvn p2d p2d_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2dbinv p2d_n vss vss vdd vdd p2d_pre2 sky130_fd_sc_hd__inv_1 $ one driver input
xp2dbdrvp p2db p2d_pre2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.3 pF line under 0.6 ns at ss_cold
xp2dbdrvn p2db p2d_pre2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* gate the resonator's vcm phase
* With osr32 low the free plate of Cg stays on vcm in both phases, because a plate left floating
* in phase 1 couples x2 into the summing node through the open sampling switch.
xp2gnand p2db osr32 vss vss vdd vdd p2g sky130_fd_sc_hd__nand2_1 $ 30 fF line
xp2ginv p2g vss vss vdd vdd p2gb sky130_fd_sc_hd__inv_2 $ 30 fF line

* hold p1 off until p2d has been low for the gap
xp2dfb1 p2d vss vss vdd vdd p2d_late1 sky130_fd_sc_hd__dlygate4sd3_1 $ longest delay cell
xp2dfb2 p2d_late1 vss vss vdd vdd p2d_late2 sky130_fd_sc_hd__dlygate4sd3_1 $ longest delay cell
xp2dfb3 p2d_late2 vss vss vdd vdd p2d_fb sky130_fd_sc_hd__dlygate4sd3_1 $ longest delay cell

* decode the quantizer code, up = qhi and dn = not qlo
xhigh qhi qlo vss vss vdd vdd high_n sky130_fd_sc_hd__nand2_1 $ two gate inputs
xlow qhi qlo vss vss vdd vdd low sky130_fd_sc_hd__nor2_1 $ two gate inputs

* select the DAC level while p2d is high
xdhigate p2d_n high_n vss vss vdd vdd dhi_pre sky130_fd_sc_hd__nor2_1 $ one driver input
xdhiinv dhi_pre vss vss vdd vdd dhi_n sky130_fd_sc_hd__inv_1 $ one driver input
xdhidrvp dhi dhi_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.2 pF select
xdhidrvn dhi dhi_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdhibdrvp dhib dhi_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.2 pF select
xdhibdrvn dhib dhi_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdlogate p2d_pre low vss vss vdd vdd dlo_n sky130_fd_sc_hd__nand2_1 $ one driver input
xdloinv dlo_n vss vss vdd vdd dlo_pre sky130_fd_sc_hd__inv_1 $ one driver input
xdlodrvp dlo dlo_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.2 pF select
xdlodrvn dlo dlo_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdlobdrvp dlob dlo_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.2 pF select
xdlobdrvn dlob dlo_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmidgate low p2d_pre high_n vss vss vdd vdd dmid_n sky130_fd_sc_hd__nand3b_1 $ one driver input
xdmidinv dmid_n vss vss vdd vdd dmid_pre sky130_fd_sc_hd__inv_1 $ one driver input
xdmiddrvp dmid dmid_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.2 pF select
xdmiddrvn dmid dmid_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmidbdrvp dmidb dmid_pre vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.35 pF select
xdmidbdrvn dmidb dmid_pre vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* divide clk by two, cleared in power-down
* The flop needs no reset pin, because it samples a cleared input at every rising edge until pd
* falls, so the count starts from the first rising edge after release.
xtoggle clk toggle_next vss vss vdd vdd toggle sky130_fd_sc_hd__dfxtp_1 $ smallest flop
xtogglenext toggle sleep vss vss vdd vdd toggle_next sky130_fd_sc_hd__nor2_1 $ flop input and two gates

* count eight clk periods after release
* Each latch is set only while the toggle sits at the level opposite to the one that set the
* latch before it, so one toggle edge can never set two latches.
xcount1n toggle count1 vss vss vdd vdd count1_n sky130_fd_sc_hd__nor2_1 $ latch gate
xcount1 sleep count1_n vss vss vdd vdd count1 sky130_fd_sc_hd__nor2_1 $ latch gate
xcount2n toggle_next count1 count2 vss vss vdd vdd count2_n sky130_fd_sc_hd__a21oi_1 $ latch gate
xcount2 sleep count2_n vss vss vdd vdd count2 sky130_fd_sc_hd__nor2_1 $ latch gate
xcount3n toggle count2 count3 vss vss vdd vdd count3_n sky130_fd_sc_hd__a21oi_1 $ latch gate
xcount3 sleep count3_n vss vss vdd vdd count3 sky130_fd_sc_hd__nor2_1 $ latch gate
xcount4n toggle_next count3 count4 vss vss vdd vdd count4_n sky130_fd_sc_hd__a21oi_1 $ latch gate
xcount4 sleep count4_n vss vss vdd vdd count4 sky130_fd_sc_hd__nor2_1 $ latch gate
xcount5n toggle count4 count5 vss vss vdd vdd count5_n sky130_fd_sc_hd__a21oi_1 $ latch gate
xcount5 sleep count5_n vss vss vdd vdd count5 sky130_fd_sc_hd__nor2_1 $ latch gate
xcount6n toggle_next count5 count6 vss vss vdd vdd count6_n sky130_fd_sc_hd__a21oi_1 $ latch gate
xcount6 sleep count6_n vss vss vdd vdd count6 sky130_fd_sc_hd__nor2_1 $ latch gate
xcount7n toggle count6 count7 vss vss vdd vdd count7_n sky130_fd_sc_hd__a21oi_1 $ latch gate
xcount7 sleep count7_n vss vss vdd vdd count7 sky130_fd_sc_hd__nor2_1 $ latch gate
xcount8n toggle_next count7 count8 vss vss vdd vdd count8_n sky130_fd_sc_hd__a21oi_1 $ latch gate
xcount8 sleep count8_n vss vss vdd vdd count8 sky130_fd_sc_hd__nor2_1 $ latch gate

* raise boost from release until the eighth latch is set
xboostnand count8_n awake vss vss vdd vdd boost_n sky130_fd_sc_hd__nand2_1 $ one inverter
xboostdrv boost_n vss vss vdd vdd boost sky130_fd_sc_hd__inv_2 $ 50 fF line

* hold the integrators in reset through power-down and boost
* The OTA tails come up at once while the large PMOS lines are still settling, and would drag
* the summing nodes down, so the integrator outputs stay clamped to vcm until boost ends. The
* phases stay frozen in phase 1 meanwhile, because the clamps are too weak at ss_cold to absorb
* a transfer from Cs1.
xresetnand count8 awake vss vss vdd vdd reset_n sky130_fd_sc_hd__nand2_1 $ one inverter and two drivers
xresetinv reset_n vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_1 $ two driver inputs
xresetdrvp reset reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.3 pF line under 0.6 ns at ss_cold
xresetdrvn reset reset_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xresetbdrvp resetb reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.4 pF line
xresetbdrvn resetb reset_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends sdm_phases
