* Quantizer comparator

.subckt sdm_comparator inp inn lat pwrup nbias q qb done vdd vss

* Mirror the tail
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=0.58 ps=41.16 $ two nbias units for 20 uA

* Amplify the input
xinp drainn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 um2 for a 2.5 mV pair sigma
xinn drainp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 um2 for a 2.5 mV pair sigma

* Cascode the pair and gate it with pwrup
* The cascodes double as the power-down switch, because nbias stays up while pwrup is low.
xcascoden pren pwrup drainn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low VGS leaves the pair in saturation at 1.62 V
xcascodep prep pwrup drainp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low VGS leaves the pair in saturation at 1.62 V

* Load with poly resistors
xloadp vdd prep vss sky130_fd_pr__res_high_po w=0.5 l=90 $ 60 kohm, 0.6 V drop and a gain near 11; the 2 kohm/sq poly loses its tempco in ngspice
xloadn vdd pren vss sky130_fd_pr__res_high_po w=0.5 l=90

* Clamp the preamplifier swing
xclampp prep prep pren vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, conducts only on large swings
xclampn pren pren prep vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, conducts only on large swings

* Latch on the rising edge of lat
xstrobe stail lat vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast discharge
xlatp sidep prep stail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.2 um2 keeps its offset under 1 mV at the input
xlatn siden pren stail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.2 um2 keeps its offset under 1 mV at the input
xcrossnp setb resetb sidep vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 um2 keeps its offset near 1 mV at the input
xcrossnn resetb setb siden vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 um2 keeps its offset near 1 mV at the input
xcrosspp setb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 um2 keeps its offset under 1 mV at the input
xcrosspn resetb setb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 um2 keeps its offset under 1 mV at the input
xprechp setb lat vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ reset within the low phase
xprechn resetb lat vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ reset within the low phase
xprechsp sidep lat vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ reset within the low phase
xprechsn siden lat vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ reset within the low phase

* Buffer the latch outputs with equal loads
* The SR latch loads its two inputs differently in its two states, so it is kept off the
* StrongARM nodes to avoid an offset that follows the last decision.
xsetp set setb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ fast rise into two gates
xsetn set setb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ light load on the latch
xresetp reset resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ fast rise into two gates
xresetn reset resetb resetfoot vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ light load on the latch

* Hold reset high in power-down
* Alone, the SR latch keeps whatever state the operating point or the last decision left. pwrup
* makes the reset buffer a NAND, so q is low and qb high from power-down to the first decision.
* The footer only slows the fall of reset, which comes in precharge.
xsleepp reset pwrup vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ static hold, minimum load on reset
xawaken resetfoot pwrup vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ footer, reset falls only in precharge

* Hold the decision
xqpa qtop reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair drives 30 fF
xqpb q qb qtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair drives 30 fF
xqna q reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 30 fF
xqnb q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 30 fF
xqbpa qbtop set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair drives 30 fF
xqbpb qb q qbtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair drives 30 fF
xqbna qb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 30 fF
xqbnb qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 30 fF

* Flag a decision once q agrees with the latch
xidlepa idletop set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one gate load
xidlepb idletop q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one gate load
xidlepc idle reset idletop vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one gate load
xidlepd idle qb idletop vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one gate load
xidlena idle set idleset vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ one gate load
xidlenb idleset q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ one gate load
xidlenc idle reset idlereset vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ one gate load
xidlend idlereset qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ one gate load
xdonep done idle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the phase logic
xdonen done idle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the phase logic

.ends sdm_comparator
