* First integrator

* folded-cascode core
.subckt sdm_ota1 vip vin vop von cmc cmref nbias pbias ncas pcas awake vdd vss
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=400 l=4 nf=20 ad=58 as=63.8 pd=5.8 ps=46.38 $ 40 units, 400 uA for settling at ss_hot
xenable common awake tail vss sky130_fd_pr__nfet_01v8 w=53 l=0.15 ad=15.37 as=15.37 pd=106.58 ps=106.58 $ drain-side switch keeps nbias undisturbed
xinp foldn vip common vss sky130_fd_pr__nfet_01v8_lvt w=640 l=0.5 nf=16 ad=92.8 as=104.4 pd=4.64 ps=85.22 $ near weak inversion, gm 4.8 mS, so the loads add little noise
xinn foldp vin common vss sky130_fd_pr__nfet_01v8_lvt w=640 l=0.5 nf=16 ad=92.8 as=104.4 pd=4.64 ps=85.22
xsourcen foldn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=880 l=4 nf=22 ad=127.6 as=139.2 pd=6.38 ps=86.96 $ 44 units, above the tail so the folding node never collapses
xsourcep foldp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=880 l=4 nf=22 ad=127.6 as=139.2 pd=6.38 ps=86.96
xpcascn von pcas foldn vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=12 ad=69.6 as=81.2 pd=3.48 ps=84.06 $ L = 1 for 58 dB gain
xpcascp vop pcas foldp vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=12 ad=69.6 as=81.2 pd=3.48 ps=84.06
xncascn von ncas sinkn vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=3.48 ps=24.06 $ the bias unit's L, small gates on the sink node for less cascode noise
xncascp vop ncas sinkp vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=3.48 ps=24.06
xsinkn sinkn cmc degn vss sky130_fd_pr__nfet_01v8 w=240 l=4 nf=12 ad=34.8 as=40.6 pd=3.48 ps=44.06 $ 24 units, 240 uA, common-mode control
xsinkp sinkp cmc degp vss sky130_fd_pr__nfet_01v8 w=240 l=4 nf=12 ad=34.8 as=40.6 pd=3.48 ps=44.06

* sink degeneration
* Four 1.43 kohm units a side drop 86 mV, which cuts the sinks' thermal noise by half and their
* flicker noise by four. More drop leaves the sinks too little headroom at ss and 1.62 V.
xdegn1 degn vss vss sky130_fd_pr__res_high_po w=1.41 l=5
xdegn2 degn vss vss sky130_fd_pr__res_high_po w=1.41 l=5
xdegn3 degn vss vss sky130_fd_pr__res_high_po w=1.41 l=5
xdegn4 degn vss vss sky130_fd_pr__res_high_po w=1.41 l=5
xdegp1 degp vss vss sky130_fd_pr__res_high_po w=1.41 l=5
xdegp2 degp vss vss sky130_fd_pr__res_high_po w=1.41 l=5
xdegp3 degp vss vss sky130_fd_pr__res_high_po w=1.41 l=5
xdegp4 degp vss vss sky130_fd_pr__res_high_po w=1.41 l=5

* sink replica for the common-mode reference
* The switched-capacitor feedback sets the output common mode to vcm plus the difference of cmc
* and cmref, so cmref must be the gate voltage of a degenerated sink unit at its current.
xrefsource refdrain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ two source units, 20 uA
xrefcascode cmref pcas refdrain vdd sky130_fd_pr__pfet_01v8_lvt w=22 l=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ cascode density of the core
xrefsink cmref cmref refdeg0 vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two sink units
xrefr1 refdeg0 refdeg1 vss sky130_fd_pr__res_high_po w=1.41 l=5 $ three units in series, the sinks' drop at a twelfth of the current
xrefr2 refdeg1 refdeg2 vss sky130_fd_pr__res_high_po w=1.41 l=5
xrefr3 refdeg2 vss vss sky130_fd_pr__res_high_po w=1.41 l=5
.ends

* switched-capacitor common-mode feedback
.subckt sdm_cmfb1 vop von cmc vcm reference p1 p1b p2 p2b reset resetb vdd vss
xcontrolp vop cmc sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 500 fF
xcontroln von cmc sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* refresh caps, charged to vcm - reference in phase 1
xsharep topp botp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF, refreshes 29% of a common-mode error each cycle
xsharen topn botn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xvcmpn topp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum transmission gates
xvcmpp topp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcmnn topn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcmnp topn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefpn botp p1 reference vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefpp botp p1b reference vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefnn botn p1 reference vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefnp botn p1b reference vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* refresh caps across the control caps in phase 2
xoutpn topp p2 vop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutpp topp p2b vop vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutnn topn p2 von vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutnp topn p2b von vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The cmc and cmref switches are gate pairs, because both lines sit near 0.9 V with the degenerated sinks.
xcmcpn botp p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmcpp botp p2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmcnn botn p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmcnp botn p2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preset during power-down, so the output starts at vcm
xpresetn cmc reset reference vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpresetp cmc resetb reference vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt sdm_integ1 inp inn x2p x2n x1p x1n vcm vrefp vrefn p1 p1b p1d p1db p2 p2b
+ dhi dhib dlo dlob dmid dmidb p1g p1gb p2g p2gb reset resetb awake nbias pbias ncas pcas vdd vss
xota sump sumn x1p x1n cmc cmref nbias pbias ncas pcas awake vdd vss sdm_ota1
xcmfb x1p x1n cmc vcm cmref p1 p1b p2 p2b reset resetb vdd vss sdm_cmfb1

* sampling and integrating capacitors
xsamplep topp botp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ Cs1 5 pF, kT/C for 86 dB at OSR 128
xsamplen topn botn sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xintegp sumn x1p sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ Ci1 10 pF, a1 = 1/2
xintegn sump x1n sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* input sampling on p1d
xinpn botp p1d inp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=41 ps=41 $ 200 ohm, 2 ns with Cs1
xinpp botp p1db inp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6
xinnn botn p1d inn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=41 ps=41
xinnp botn p1db inn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6

* top plates to vcm on p1
xtopcmpn topp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=41 ps=41 $ gate pairs because vcm is below an lvt threshold plus body effect at ss_cold
xtopcmpp topp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6
xtopcmnn topn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=41 ps=41
xtopcmnp topn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6

* top plates to the summing nodes on p2
xtopsumpn topp p2 sumn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 100 ohm at ss_cold, the top plate is in series with the transfer
xtopsumpp topp p2b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58
xtopsumnn topn p2 sump vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtopsumnp topn p2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58

* three-level DAC on the bottom plates
xdachip botp dhib vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ vrefp 1.3 V needs a PMOS
xdachin botn dhi vrefn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=41 ps=41
xdaclop botp dlo vrefn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=41 ps=41
xdaclon botn dlob vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6
xdacmidshortn botp dmid botn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ code 0 shorts the bottom plates: half the series resistance of two switches to vcm
xdacmidshortp botp dmidb botn vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xdacmidpn botp dmid vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ only holds the common mode
xdacmidpp botp dmidb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdacmidnn botn dmid vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdacmidnp botn dmidb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* resonator for the OSR 32 mode, -x2 into the p-side summing node
xresp topp leftp sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59 $ Cg 28 fF, g = 2.8e-3
xresn topn leftn sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59
xresx2pn leftp p1g x2n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled: leftp samples x2n
xresx2pp leftp p1gb x2n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresx2nn leftn p1g x2p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresx2np leftn p1gb x2p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrescmpn leftp p2g vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrescmpp leftp p2gb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrescmnn leftn p2g vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrescmnp leftn p2gb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold-phase load: without it the light phase-1 network leaves under 60 degrees of margin
xholdcap holdp holdn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 500 fF across the outputs
xholdpn holdp p1 x1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xholdpp holdp p1b x1p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xholdnn holdn p1 x1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xholdnp holdn p1b x1n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reset to vcm during power-down and the bias start-up
xrstsumpn sump reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clears Ci1 within 1 us at ss_cold
xrstsumpp sump resetb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrstsumnn sumn reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrstsumnp sumn resetb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrstoutpn x1p reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrstoutpp x1p resetb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrstoutnn x1n reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrstoutnp x1n resetb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends
