* Modulator bias generator

.subckt sdm_bias ibias pwrup pwrdn boost nbias pbias ncas pcas vdd vss

* join ibias to the master diode
rlink ibias nbias sky130_fd_pr__res_generic_m1 w=1 l=1 $ one square of metal 1, joins the two pin names
xm0 ibias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ NMOS source unit at the bench current

* make pbias
* Two units carry 20 uA here, which halves the line's time constant after boost and its
* mismatch against the boost copy.
xn1 d1 nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16 $ two NMOS units, 20 uA
xs1 pbias pwrup d1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA per um keeps the switch drop equal across the sinks
xp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=0.58 ps=41.16 $ two PMOS units at unit density
xu1 pbias pwrup vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only pulls gates up in power-down

* make the local PMOS line
* Feeding ncas from this light line instead of pbias brings it up about 100 ns after release.
* The cascode loads then turn on early, and their kick on nbias dies out before boost ends.
xnl dl nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ NMOS unit, 10 uA
xsl pl pwrup dl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA per um
xpl pl pl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS unit
xul pl pwrup vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only pulls gates up in power-down

* make ncas
* The cascode diode sits on a resistor that drops the source-unit headroom, which gives its
* source and body the same bias as the cascodes in the OTAs. The 300 ohm/sq poly has a small positive
* temperature coefficient, which follows the source units' saturation voltage up with temperature.
xpn ncas pl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS unit, 10 uA
xnc ncas ncas sn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS cascode unit at unit current
xrn sn vss vss sky130_fd_pr__res_high_po w=0.35 l=36.2 $ 36 kohm, 0.36 V at 10 uA and tt
xdn ncas pwrdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only pulls gates down in power-down

* make pcas
xrp vdd sp vss sky130_fd_pr__res_high_po w=0.35 l=36.2 $ 36 kohm, 0.36 V at 10 uA and tt
xpc pcas pcas sp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS cascode unit at unit current
xsc pcas pwrup dc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA per um
xnk dc nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ NMOS unit, 10 uA
xuc pcas pwrup vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only pulls gates up in power-down

* share nbias with the boost sinks
* The boost sinks hang on their own gate line nb2, which follows nbias during power-down and boost.
* Charging it in power-down keeps its 11 pF of gates from pulling nbias down at release, and
* cutting it off after boost keeps the drains of the idle copies from kicking nbias.
xg nbias boost nb2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt to pass 0.8 V at 1.62 V and ss
xgd nbias pwrdn nb2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same, during power-down

* invert boost
xboostbp boostb boost vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 pF of transfer-gate PMOS
xboostbn boostb boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost pbias with 32 units
* The copies use one finger per unit, because a single wide finger differs by up to 5 % in
* current from the same number of unit devices.
* The transfer gates must not leak once boost ends, because the idle diode node drifts up to
* vdd over microseconds and a leak into the line would move it after the reset window. Their
* PMOS is 1 um long for that, and the low-Vt NMOS carries the line at ss_cold.
xp4 m4 m4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=4 nf=32 ad=92.8 as=98.6 pd=9.28 ps=49.86 $ 32 PMOS units, fingers match the unit
xt4 m4 boost pbias vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 550 ohm at ss_cold, where pbias sits near 0.76 V
xt4p m4 boostb pbias vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 370 ohm at ff and 85 C, 6 nA off
xs4 m4 boost d4 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 10 uA per um
xn4 d4 nb2 vss vss sky130_fd_pr__nfet_01v8 w=320 l=4 nf=32 ad=46.4 as=49.3 pd=9.28 ps=29.86 $ 32 NMOS units, 320 uA for the 50 pF line

* boost pcas with four units
xrb1 vdd sb vss sky130_fd_pr__res_high_po w=0.35 l=36.2 $ four copies of the pcas resistor in parallel
xrb2 vdd sb vss sky130_fd_pr__res_high_po w=0.35 l=36.2
xrb3 vdd sb vss sky130_fd_pr__res_high_po w=0.35 l=36.2
xrb4 vdd sb vss sky130_fd_pr__res_high_po w=0.35 l=36.2
xpb mb mb sb vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74 $ four PMOS cascode units
xtb mb boost pcas vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes pcas near 0.46 V at ss_cold
xtbp mb boostb pcas vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same length as the pbias gate
xsb mb boost db vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA per um
xnb db nb2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74 $ four NMOS units, 40 uA

.ends sdm_bias
