* Dual-rate delta-sigma modulator

.subckt sdm_modulator inp inn vrefp vrefn vcm ibias clk pd osr32 up dn vdd vss
xbias ibias awake sleep boost nbias pbias ncas pcas vdd vss sdm_bias
xphases clk pd osr32 up qlow donehigh donelow p1 p1b p1d p1db p2 p2b p2d p2db lat
+ dhi dhib dlo dlob dmid dmidb p1g p1gb p2g p2gb sleep awake boost reset resetb vdd vss sdm_phases
xinteg1 inp inn x2p x2n x1p x1n vcm vrefp vrefn p1 p1b p1d p1db p2 p2b
+ dhi dhib dlo dlob dmid dmidb p1g p1gb p2g p2gb reset resetb awake nbias pbias ncas pcas vdd vss sdm_integ1
xinteg2 x1p x1n x2p x2n vcm p1 p1b p1d p1db p2 p2b p2d p2db reset resetb awake
+ nbias pbias ncas pcas vdd vss sdm_integ2
xsummer inp inn x1p x1n x2p x2n vcm vrefp vrefn p1 p1b p2d p2db highp highn lowp lown vdd vss sdm_summer
xhigh highp highn lat awake nbias up highb donehigh vdd vss sdm_comparator
xlow lown lowp lat awake nbias dn qlow donelow vdd vss sdm_comparator $ inputs swapped, so q is dn and power-down gives code 0
.ends
