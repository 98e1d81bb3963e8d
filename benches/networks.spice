* Frozen phase networks of both OTAs
* Each OTA core and its common-mode feedback sit in a copy of their integrator's switch network,
* frozen in phase 1 (ph=1, hold) or phase 2 (ph=2, transfer), loaded by the real next stages. Cut
* sources at the OTA gates (differential) and at the feedback-network inputs (common mode) carry
* the injections that the parameters vinjd, iinjd, vinjc and iinjc set, and the subcircuit
* parameter offset puts a differential DC voltage there that drives the outputs into their limits.
* The DC paths that the switching gives in operation are stood in by noiseless 1 Gohm resistors.
.include cells/sdm_integ1.spice
.include cells/sdm_integ2.spice
.subckt network1 vcm vrefp vrefn vdd topp topn ph=2 offset=0
.param p1l={ph==1 ? vdd : 0} p2l={ph==2 ? vdd : 0}
vp1 p1 0 {p1l}
vp1b p1b 0 {vdd-p1l}
vp2 p2 0 {p2l}
vp2b p2b 0 {vdd-p2l}
ib vdd ibias 10u
vsleep sleep 0 0
vawake awake 0 {vdd}
vboost boost 0 0
vlow low 0 0
vhigh high 0 {vdd}
xbias ibias awake sleep boost nbias pbias ncas pcas vdd 0 sdm_bias
xota gatep gaten outp outn cmc cmref nbias pbias ncas pcas awake vdd 0 sdm_ota1
xcmfb senp senn cmc vcm cmref p1 p1b p2 p2b low vdd vdd 0 sdm_cmfb1

* cuts: differential at the gates, common mode at the feedback inputs
vcutp gatep sump dc {offset} ac {vinjd}
vcutn gaten sumn dc {-offset} ac {-vinjd}
icutp 0 gatep dc 0 ac {iinjd}
icutn 0 gaten dc 0 ac {-iinjd}
vcmp senp outp dc 0 ac {vinjc}
vcmn senn outn dc 0 ac {vinjc}
icmp 0 senp dc 0 ac {iinjc}
icmn 0 senn dc 0 ac {iinjc}

* integrator network as in sdm_integ1, with the DAC at code 0
xsamplep topp botp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xsamplen topn botn sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xintegp sumn outp sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xintegn sump outn sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
cbotp botp 0 90f
cbotn botn 0 90f
cx1p outp 0 180f
cx1n outn 0 180f
xresp topp leftp sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59
xresn topn leftn sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59
xinpn botp p1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinpp botp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinnn botn p1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinnp botn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtopcmpn topp p1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtopcmpp topp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtopcmnn topn p1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtopcmnp topn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtopsumpn topp p2 sumn 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtopsumpp topp p2b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58
xtopsumnn topn p2 sump 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtopsumnp topn p2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58
xdacmidshortn botp p2 botn 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdacmidshortp botp p2b botn vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xdacmidpn botp p2 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdacmidpp botp p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdacmidnn botn p2 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdacmidnp botn p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrescmpn leftp p2 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrescmpp leftp p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrescmnn leftn p2 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrescmnp leftn p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

xholdcap holdp holdn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xholdpn holdp p1 outp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xholdpp holdp p1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xholdnn holdn p1 outn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xholdnp holdn p1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bias paths that the switched network gives in operation
rdcp sump outn 1g noisy=0
rdcn sumn outp 1g noisy=0
rsensep outp average 1g noisy=0
rsensen outn average 1g noisy=0
eshift cmcdc 0 value={v(average)-v(vcm)+v(cmref)}
rcmc cmcdc cmc 1g noisy=0

* next stages: the second integrator samples x1 and both summer arrays track it in phase 1
xinteg2 outp outn x2p x2n vcm p1 p1b p1 p1b p2 p2b p2 p2b high low low nbias pbias ncas pcas vdd 0 sdm_integ2
xsummer vcm vcm outp outn x2p x2n vcm vrefp vrefn p1 p1b p2 p2b hp hn lp ln vdd 0 sdm_summer
.ends

.subckt network2 vcm vrefp vrefn vdd topp topn ph=2 offset=0
.param p1l={ph==1 ? vdd : 0} p2l={ph==2 ? vdd : 0}
vp1 p1 0 {p1l}
vp1b p1b 0 {vdd-p1l}
vp2 p2 0 {p2l}
vp2b p2b 0 {vdd-p2l}
ib vdd ibias 10u
vsleep sleep 0 0
vawake awake 0 {vdd}
vboost boost 0 0
vlow low 0 0
vhigh high 0 {vdd}
xbias ibias awake sleep boost nbias pbias ncas pcas vdd 0 sdm_bias
xota gatep gaten outp outn cmc nbias pbias ncas pcas awake vdd 0 sdm_ota2
xcmfb senp senn cmc vcm nbias p1 p1b p2 p2b low vdd 0 sdm_cmfb2

* cuts
vcutp gatep sump dc {offset} ac {vinjd}
vcutn gaten sumn dc {-offset} ac {-vinjd}
icutp 0 gatep dc 0 ac {iinjd}
icutn 0 gaten dc 0 ac {-iinjd}
vcmp senp outp dc 0 ac {vinjc}
vcmn senn outn dc 0 ac {vinjc}
icmp 0 senp dc 0 ac {iinjc}
icmn 0 senn dc 0 ac {iinjc}

* integrator network as in sdm_integ2
xsamplep topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsamplen topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xintegp sumn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xintegn sump outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
cx2p outp 0 60f
cx2n outn 0 60f
xinpn botp p1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinpp botp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinnn botn p1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinnp botn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtopcmpn topp p1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopcmpp topp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtopcmnn topn p1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopcmnp topn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtopsumpn topp p2 sumn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsumpp topp p2b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtopsumnn topn p2 sump 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsumnp topn p2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbotcmpn botp p2 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbotcmpp botp p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbotcmnn botn p2 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbotcmnp botn p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

xholdcap holdp holdn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xholdpn holdp p1 outp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdpp holdp p1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xholdnn holdn p1 outn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdnp holdn p1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias paths that the switched network gives in operation
rdcp sump outn 1g noisy=0
rdcn sumn outp 1g noisy=0
rsensep outp average 1g noisy=0
rsensen outn average 1g noisy=0
eshift cmcdc 0 value={v(average)-v(vcm)+v(nbias)}
rcmc cmcdc cmc 1g noisy=0

* next stages: both summer arrays and the resonator capacitor track x2 in phase 1 (osr32 high)
xsummer vcm vcm vcm vcm outp outn vcm vrefp vrefn p1 p1b p2 p2b hp hn lp ln vdd 0 sdm_summer
xinteg1 vcm vcm outp outn x1p x1n vcm vrefp vrefn p1 p1b p1 p1b p2 p2b low high low high p2 p2b
+ p1 p1b p2 p2b high low low nbias pbias ncas pcas vdd 0 sdm_integ1
.ends

