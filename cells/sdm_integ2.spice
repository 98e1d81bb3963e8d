* Second integrator

* folded-cascode core
.subckt sdm_ota2 vip vin vop von cmc nbias pbias ncas pcas awake vdd vss
* Junctions of the matched pairs are the drawn core's, each device's total in Magic's extraction
* (perimeters include the gate edge). The rows end on foldn and sinkn, so those halves keep the
* extra end diffusion that the layout gives them.
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=70 l=4 nf=7 ad=11.6 as=11.6 pd=22.32 ps=22.32 $ 7 units, 70 uA: with the drawn core's 110 fF of output wiring, 50 uA settled in 42 ns at ss
xenable common awake tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp foldn vip common vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=2 ad=8.7 as=4.35 pd=61.16 ps=30.58 $ gm 0.5 mS for 0.5 pF, two fingers a side for the common centroid
xinn foldp vin common vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsourcen foldn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=8 ad=29 as=23.2 pd=202.9 ps=162.32 $ 8 units, above the tail
xsourcep foldp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=8 ad=23.2 as=23.2 pd=162.32 ps=162.32
xpcascn von pcas foldn vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=2 ad=17.4 as=17.4 pd=121.16 ps=121.16 $ two fingers, the sources set the current
xpcascp vop pcas foldp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=2 ad=17.4 as=8.7 pd=121.16 ps=60.58
xncascn von ncas sinkn vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16 $ two fingers, 45 uA
xncascp vop ncas sinkp vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=8.7 as=4.35 pd=61.16 ps=30.58
xsinkn sinkn cmc vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=8.7 as=5.8 pd=61.74 ps=41.16 $ 4 units, common-mode control; the preset leaves 5 uA of excess, as at 50 uA
xsinkp sinkp cmc vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
.ends

* switched-capacitor common-mode feedback
.subckt sdm_cmfb2 vop von cmc vcm nbias p1 p1b p2 p2b reset vdd vss
xcontrolp vop cmc sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF, large enough that switch charge moves the common mode by a few mV
xcontroln von cmc sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* refresh caps, charged to vcm - nbias in phase 1
xsharep topp botp sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62 $ 66 fF
xsharen topn botn sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xvcmpn topp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcmpp topp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcmnn topn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcmnp topn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefp botp p1 nbias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefn botn p1 nbias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* refresh caps across the control caps in phase 2
xoutpn topp p2 vop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutpp topp p2b vop vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutnn topn p2 von vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutnp topn p2b von vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmcp botp p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmcn botn p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preset during power-down
xpreset cmc reset nbias vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt sdm_integ2 x1p x1n x2p x2n vcm p1 p1b p1d p1db p2 p2b p2d p2db reset resetb awake
+ nbias pbias ncas pcas vdd vss
xota sump sumn x2p x2n cmc nbias pbias ncas pcas awake vdd vss sdm_ota2
xcmfb x2p x2n cmc vcm nbias p1 p1b p2 p2b reset vdd vss sdm_cmfb2

* sampling and integrating capacitors
xsamplep topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cs2 0.5 pF
xsamplen topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xintegp sumn x2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci2 0.5 pF, a2 = 1
xintegn sump x2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* x1 sampling on p1d
xinpn botp p1d x1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns with Cs2
xinpp botp p1db x1p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinnn botn p1d x1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinnp botn p1db x1n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* top plates to vcm on p1
xtopcmpn topp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopcmpp topp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtopcmnn topn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopcmnp topn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* top plates to the summing nodes on p2
xtopsumpn topp p2 sumn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsumpp topp p2b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtopsumnn topn p2 sump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsumnp topn p2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bottom plates to vcm on p2d
xbotcmpn botp p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbotcmpp botp p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbotcmnn botn p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbotcmnp botn p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hold-phase load: without it the light phase-1 network leaves under 60 degrees of margin
xholdcap holdp holdn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF across the outputs
xholdpn holdp p1 x2p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdpp holdp p1b x2p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xholdnn holdn p1 x2n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdnp holdn p1b x2n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset to vcm during power-down and the bias start-up
xrstsumpn sump reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstsumpp sump resetb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrstsumnn sumn reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstsumnp sumn resetb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrstoutpn x2p reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrstoutpp x2p resetb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrstoutnn x2n reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrstoutnp x2n resetb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends
